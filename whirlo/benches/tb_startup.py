"""tb_startup as a flow bench: the whole block (netlist/whirlo_xo16m.spice) from the enable step to regulated
steady state with the reduced-Q crystal (bench/tb_startup.spice), plus tb_negres's small-signal Re(Z) at the
start-up point for the growth time constant. Rows: t_valid, e_start, vxin_pp, i_steady, duty_pct, drive_w,
supply_v, temp_c.

Method (SI units):
  * t_valid: EN to VALID for the full-Q crystal. The XIN envelope trajectory of the run gives the kick, the
    release and the time the swing reaches the design's valid level (vxin_valid_pp_v); whirlo.startup_pred
    stretches it to full Q with tau from tb_negres (whirlo.benches.startup_core.predict_full). The release is
    taken when the supply current reaches 90 % of the boost level (bias start-up, ~4-6 us after EN in the top
    cell, is electronic and not stretched; the kick's motional current decays only ~10 % over it at q 100). The valid
    comparator's own delay (VALID edge minus that envelope crossing: detector filter and comparator, not a
    crystal time) is added unscaled. At q 100 the swing grows ~e-fold per 0.6 us, so this delay also holds a
    little growth past the design level: at full Q that growth would take ~k times longer, but it is at most
    ln(0.42 / 0.35) tau_full ~ 10 us (the comparator trips below 0.42 Vpp, tests/test_valid.py), < 2 % of the row.
    VALID never rising gives nan (the row fails, it is not skipped).
  * e_start: the boost-phase mean supply current times VDD over the predicted full-Q t_valid.
  * vxin_pp, i_steady, duty_pct: XIN peak-peak, mean IDD and CLK duty over the last WINDOW_S of the run.
  * drive_w: Rm Im^2 / 2 with Im the motional current's peak over the last WINDOW_S (the same Im flows at full
    Q for the same swing: the pin impedances are unchanged by the Q scaling).
  * supply_v: mean of the supply node over the run; temp_c: the simulation temperature of the job.
"""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np

from whirlo import measure as m
from whirlo.benches import Context
from whirlo.benches import tb_negres
from whirlo.benches.common import crystal_include, gates
from whirlo.benches.startup_core import F_HZ, MOTIONAL, predict_full, startup_figures, tau_reduced
from whirlo.crystal import load_crystals
from whirlo.pdk import repo_root
from whirlo.rows import measurement
from whirlo.sim import Job
from whirlo.spec import load_spec

NAME = "tb_startup"
TOP = "whirlo_xo16m"
CODE = 13                  # trim code at the crystal's nominal CL = 10 pF (docs/sizing.md)
T_EN_S = 0.1e-6            # enable edge
T_STOP_S = 36e-6           # q 100: valid ~10 us, regulated by ~25 us at tt; ~2.5 min wall at tt on one core
T_MAX_S = 1e-9             # max step: 62 points per 16 MHz period
WINDOW_S = 2e-6            # steady-state read window at the end of the run
ROWS = ("t_valid", "e_start", "vxin_pp", "i_steady", "duty_pct", "drive_w", "supply_v", "temp_c")


def jobs(ctx: Context) -> list[Job]:
    """The reduced-Q top-level start-up and the tb_negres AC run at the same corner."""
    c = ctx.corner
    params = {"CRYSTAL": crystal_include("reduced_q"), "TEN": T_EN_S, "TSTOP": T_STOP_S, "TMAX": T_MAX_S,
              "TOP": TOP, **gates(CODE, c.vdd_v, prefix="T"), **ctx.base_params()}
    top = Job(repo_root() / "bench" / "tb_startup.spice", c.process, c.temp_c, c.vdd_v, tuple(params.items()),
              name=ctx.name(NAME), timeout_s=1800)
    negres = replace(tb_negres.jobs(ctx)[0], name=ctx.name(NAME, "negres"))
    return [top, negres]


def valid_edge_s(res, vdd_v: float) -> float:
    """First rising crossing of VDD/2 by VALID (s, absolute); nan if VALID never rises."""
    t, v = res.vec("tran", "time"), res.vec("tran", "v(valid)")
    up = m.crossings(t, v, vdd_v / 2, rising=True)
    return float(up[0]) if len(up) else math.nan


def boost_on_s(res, t_edge_s: float) -> float:
    """Time after EN (s) at which the supply current first reaches 90 % of its mean over the last 1 us before
    VALID: the boost (bias start-up, ~4-6 us in the top cell) is then at its start-up current."""
    t, idd = res.vec("tran", "time"), -res.vec("tran", "i(vdd)")
    level = 0.9 * m.mean(t, idd, t0=t_edge_s - 1e-6, t1=t_edge_s)
    step = 0.1e-6
    for a in np.arange(T_EN_S + 0.3e-6, t_edge_s, step):
        if m.mean(t, idd, t0=a, t1=a + step) >= level:
            return float(a - T_EN_S)
    raise ValueError("supply current never reached the boost level before VALID")


def t_valid_full(res, rez_ohm: float, vdd_v: float) -> tuple[float, float, dict]:
    """(full-Q EN-to-VALID s, full-Q energy J, figures) from the run; nan, nan if VALID never rises."""
    valid_pp = load_spec().design["vxin_valid_pp_v"]
    k = load_crystals()["reduced_q"].q_scale
    t_edge = valid_edge_s(res, vdd_v)
    if math.isnan(t_edge):
        return math.nan, math.nan, {}
    t_on = boost_on_s(res, t_edge)
    # growth starts once the boost is on: the bias start-up before it is electronic (not stretched by k)
    fig = startup_figures(res, T_EN_S, t_edge, valid_pp, k, vdd_v, (t_on, t_on + 3 / F_HZ))
    fig["t_boost_on_s"] = t_on
    fig["im_kick_a"] = max(fig["im_kick_a"], fig["im_rel_a"])   # partial growth before t_on: no decay credit
    pred = predict_full(fig, tau_reduced(rez_ohm, k), k, vdd_v)
    delay = t_edge - T_EN_S - fig["t_valid_s"]          # detector + comparator, electronic: not stretched
    fig.update(pred, comparator_delay_s=delay, t_valid_r_s=t_edge - T_EN_S)
    return pred["t_valid_full_s"] + max(delay, 0.0), pred["energy_full_j"], fig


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
    return {"vxin_pp": m.peak_to_peak(t, res.vec("tran", "v(xin)"), t0=t0),
            "i_steady": m.mean(t, -res.vec("tran", "i(vdd)"), t0=t0), "duty_pct": duty,
            "drive_w": rm * im_pk ** 2 / 2,
            # rounded to 1 uV: the trapezoid mean of a constant 1.98 V reads 1.9800000000000002 (> limit)
            "supply_v": round(m.mean(t, vdd), 6)}


def figures(ctx: Context, results) -> dict[str, float]:
    """Every row value (plus diagnostic figures) from the two results of jobs(ctx)."""
    top, negres = results
    tb_negres.check_op(negres, ctx.corner.vdd_v)
    t_full, e_full, fig = t_valid_full(top, negres.values["rez"], ctx.corner.vdd_v)
    return {**fig, **steady(top), "t_valid": t_full, "e_start": e_full, "temp_c": ctx.corner.temp_c}


def rows_from(ctx: Context, fig: dict) -> list:
    """Measurements of the ROWS from a figures() dict."""
    return [measurement(r, ctx.corner, ctx.netlist_kind, fig[r]) for r in ROWS]


def rows(ctx: Context, results) -> list:
    """The eight tb_startup rows at this corner."""
    return rows_from(ctx, figures(ctx, results))
