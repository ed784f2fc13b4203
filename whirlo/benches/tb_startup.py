"""tb_startup as a flow bench: the whole block (netlist/whirlo_xo16m.spice) from the enable step alone.

Two runs per corner (SI units throughout):
  * full Q (bench/tb_startup_fullq.spice, the nominal crystal of spec/crystals.toml): EN to VALID measured
    directly, no scaling. The run stops at the VALID edge (the regulation that follows takes ms at full Q).
    Rows t_valid (VALID edge minus EN; VALID never rising within T_FULL_S gives nan and the row fails) and
    e_start (integral of VDD * IDD from EN to VALID). Diagnostics: the chirp's sweep figures, the injected
    motional current, the release time, how long VALR (the detector's raw flag) stays high after it
    (valr_low_after_rel_s) and when the chirp cell's fallback timer E3 fires (e3_after_rel_s; it must be
    later, or a detector still blinded by the chirp could give a false VALID).
  * reduced Q (bench/tb_startup.spice, q_scale from spec/crystals.toml): the same block regulated, for the
    steady rows vxin_pp, i_steady, duty_pct, drive_w (last WINDOW_S of the run). The chirp leaves ~q_scale
    times the full-Q current in the reduced-Q crystal, above the valid swing at once, so VALID comes from the
    chirp cell's fallback timer there; only the steady state of this run is used. The pin impedances are
    unchanged by the Q scaling, so the regulated swing, current, duty and Rm Im^2 / 2 are the full-Q ones.
  supply_v: mean of the supply node of the reduced-Q run; temp_c: the simulation temperature of the job.
"""
from __future__ import annotations

import math

import numpy as np

from whirlo import measure as m
from whirlo.benches import Context
from whirlo.benches.common import crystal_include, for_netlist, gates, top_timeout_s
from whirlo.benches.startup_core import MOTIONAL, chirp_figures, energy_to_s
from whirlo.crystal import load_crystals
from whirlo.pdk import repo_root
from whirlo.rows import measurement
from whirlo.sim import Job

NAME = "tb_startup"
TOP = "whirlo_xo16m"
CODE = 13                  # trim code at the crystal's nominal CL = 10 pF (docs/sizing.md)
T_EN_S = 0.1e-6            # enable edge
T_FULL_S = 320e-6          # full-Q run: stops at VALID (~0.2 ms); VALID later than this is a failed row anyway
T_STOP_S = 110e-6          # reduced-Q run: chirp ~25 us, fallback VALID 31-35 us, then the swing falls to
                           # regulation: envelope drift over 2 us at 80 us tt +0.8 %, ss/125C +0.1 %, but
                           # ff/-40C -5.3 % (0.68 Vpp, still falling): 80 us was not steady at ff
T_MAX_S = 1e-9             # max step: 62 points per 16 MHz period
WINDOW_S = 2e-6            # steady-state read window at the end of the reduced-Q run
E2 = "v(xdut.xchirp.e2)"   # chirp cell's release node (pin short opens)
E3 = "v(xdut.xchirp.e3)"   # chirp cell's VALID fallback timer (must come after the detector's recovery)
ROWS = ("t_valid", "e_start", "vxin_pp", "i_steady", "duty_pct", "drive_w", "supply_v", "temp_c")


def _params(ctx: Context, crystal: str, t_stop_s: float) -> dict:
    c = ctx.corner
    return {"CRYSTAL": crystal_include(crystal), "TEN": T_EN_S, "TSTOP": t_stop_s, "TMAX": T_MAX_S,
            "TOP": TOP, "VHALF": c.vdd_v / 2, **gates(CODE, c.vdd_v, prefix="T"), **ctx.base_params()}


def _deck(name: str, ctx: Context) -> str:
    """bench/<name> for the context's netlist kind (a post-layout top drops the probes inside blocks)."""
    return for_netlist((repo_root() / "bench" / name).read_text(), ctx.netlist_kind)


def jobs(ctx: Context) -> list[Job]:
    """The full-Q run to VALID and the reduced-Q run to regulation, at one corner."""
    c = ctx.corner
    full = Job(_deck("tb_startup_fullq.spice", ctx), c.process, c.temp_c, c.vdd_v,
               tuple(_params(ctx, "nominal", T_FULL_S).items()), name=ctx.name(NAME, "fullq"),
               timeout_s=top_timeout_s(T_FULL_S))
    reduced = Job(_deck("tb_startup.spice", ctx), c.process, c.temp_c, c.vdd_v,
                  tuple(_params(ctx, "reduced_q", T_STOP_S).items()), name=ctx.name(NAME),
                  timeout_s=top_timeout_s(T_STOP_S))
    return [full, reduced]


def valid_edge_s(res, vdd_v: float) -> float:
    """First rising crossing of VDD/2 by VALID (s, absolute); nan if VALID never rises."""
    t, v = res.vec("tran", "time"), res.vec("tran", "v(valid)")
    up = m.crossings(t, v, vdd_v / 2, rising=True)
    return float(up[0]) if len(up) else math.nan


def full_q(res, vdd_v: float, internal: bool = True) -> dict[str, float]:
    """t_valid (s), e_start (J) and the chirp diagnostics from the full-Q run (nan rows if VALID never rose).
    internal=False (a post-layout top: no e2, e3 probes): the rows only."""
    if not internal:
        t_edge = valid_edge_s(res, vdd_v)
        if math.isnan(t_edge):
            return {"t_valid": math.nan, "e_start": math.nan}
        return {"t_valid": t_edge - T_EN_S, "e_start": energy_to_s(res, T_EN_S, t_edge, vdd_v)}
    fig = chirp_figures(res, T_EN_S, vdd_v, E2)
    t_edge = valid_edge_s(res, vdd_v)
    t = res.vec("tran", "time")
    rel = T_EN_S + fig["t_rel_s"]
    valr_down = m.crossings(t, res.vec("tran", "v(xdut.valr)"), vdd_v / 2, rising=False, t0=rel)
    fig["valr_low_after_rel_s"] = float(valr_down[0] - rel) if len(valr_down) else math.nan
    e3_up = m.crossings(t, res.vec("tran", E3), vdd_v / 2, rising=True, t0=rel)
    fig["e3_after_rel_s"] = float(e3_up[0] - rel) if len(e3_up) else math.nan
    if math.isnan(t_edge):
        return {**fig, "t_valid": math.nan, "e_start": math.nan}
    return {**fig, "t_valid": t_edge - T_EN_S, "e_start": energy_to_s(res, T_EN_S, t_edge, vdd_v)}


def steady(res) -> dict[str, float]:
    """vxin_pp (V), i_steady (A), duty_pct (%), drive_w (W), supply_v (V) from the run's last WINDOW_S."""
    t = res.vec("tran", "time")
    t0 = t[-1] - WINDOW_S
    vdd = res.vec("tran", "v(vdd)")
    clk = res.vec("tran", "v(clk)")
    im_pk = m.peak_to_peak(t, res.vec("tran", MOTIONAL), t0=t0) / 2
    rm = load_crystals()["reduced_q"].rm_ohm
    try:
        duty = 100 * m.duty_cycle(t, clk, t0=t0, level=float(np.mean(vdd)) / 2)
    except ValueError:               # CLK not toggling: the row fails
        duty = math.nan
    tc, pp = m.envelope(t, res.vec("tran", "v(xin)"), 1 / 16e6)
    end = tc[-1]
    return {"vxin_pp": m.peak_to_peak(t, res.vec("tran", "v(xin)"), t0=t0),
            "i_steady": m.mean(t, -res.vec("tran", "i(vdd)"), t0=t0), "duty_pct": duty,
            "drive_w": rm * im_pk ** 2 / 2,
            # relative change of the XIN envelope over the last 6 us: the loop has settled
            "late_drift": float(np.interp(end, tc, pp) / np.interp(end - 6e-6, tc, pp) - 1),
            # rounded to 1 uV: the trapezoid mean of a constant 1.98 V reads 1.9800000000000002 (> limit)
            "supply_v": round(m.mean(t, vdd), 6)}


def figures(ctx: Context, results) -> dict[str, float]:
    """Every row value (plus diagnostic figures) from the two results of jobs(ctx)."""
    full, reduced = results
    return {**full_q(full, ctx.corner.vdd_v, ctx.netlist_kind == "schematic"), **steady(reduced),
            "temp_c": ctx.corner.temp_c}


def rows_from(ctx: Context, fig: dict) -> list:
    """Measurements of the ROWS from a figures() dict."""
    return [measurement(r, ctx.corner, ctx.netlist_kind, fig[r]) for r in ROWS]


def rows(ctx: Context, results) -> list:
    """The eight tb_startup rows at this corner."""
    return rows_from(ctx, figures(ctx, results))
