"""tb_linestep as a flow bench: the regulated top cell (reduced-Q crystal) through supply steps across the
whole range with 1 us edges (bench/tb_linestep.spice). Rows: line_valid_glitch, line_swing_dev_pct,
line_freq_push_ppm.

Schedule: the corner's supply while the block starts and regulates (T_REG_S), then three steps between the
supply row's limits (spec supply_v: 1.62 and 1.98 V), each held T_DWELL_S: to the far limit first, then the
other, then back (two full-range steps, one each way, at every corner). EN and the TRIM pins follow the rail.

Figures (SI units; the XIN envelope is the per-period peak-to-peak, whirlo.measure.envelope):
  * reference: mean XIN envelope and frequency over the REF_S before the first step; the block must be
    regulated then (envelope change < REG_DRIFT_MAX over the 2 REF_S before the step) with VALID high;
    otherwise every row is nan (fails) with the reason in the figures.
  * line_valid_glitch: VALID falling edges from the first step to the end (count; VALID must hold).
  * line_swing_dev_pct: largest |envelope / reference - 1| from the first step to the end (%).
    Why a q 100 run bounds full Q from above: a supply step moves the core's bias and so the loop gain; the
    swing then moves at the crystal's envelope rate, 2 Lm / |Rn - Rm|, which is 100x faster at q 100, while
    the amplitude loop and the detector react at the same electronic speed. At full Q the loop corrects long
    before the swing has moved as far.
  * line_freq_push_ppm: static supply pushing of the full-Q nominal crystal, from tb_trim's small-signal
    deck (oscillation frequency from Zc across the pins at the regulated bias, whirlo/oscfreq.py) run at the
    supply row's two limits and at the corner's supply: the largest f(limit) - f(corner supply) at the
    nominal code, in ppm. Why not from the transient: at q 100 the pulling, and with it every frequency
    disturbance, is 100x the real one; the amplitude loop's small ripple and the 18 us RB C1 settling of the
    XIN bias after start-up move the q 100 frequency by tens of ppm (0.1-1 ppm full-Q equivalent) within the
    run, as much as the pushing itself (seen at tt: 2-us windows scatter by 20-40 q 100 ppm). The transient's
    figure is kept as a diagnostic (freq_dev_transient_ppm: end of each dwell against the reference, divided
    by q_scale). Limitation: the small-signal deck holds the core at tb_trim's fixed regulated current; the
    loop's own current change with the supply (~41 to ~45 uA, tt transient) is not in it.
  * t_settle_s per step (diagnostic): from the step's start until the envelope stays within SETTLE_BAND of
    the reference.
"""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np

from whirlo import measure as m
from whirlo.benches import Context, tb_trim
from whirlo.benches.common import crystal_include, top_timeout_s
from whirlo.crystal import load_crystals
from whirlo.pdk import repo_root
from whirlo.rows import measurement
from whirlo.sim import Job
from whirlo.spec import load_spec

NAME = "tb_linestep"
TOP = "whirlo_xo16m"
CODE = 13                  # trim code at the crystal's nominal CL (as tb_startup)
F_HZ = 16e6
T_EN_S = 0.1e-6
T_REG_S = 100e-6           # q 100 with the chirp: XIN rail to rail after the injection, VALID from the
                           # fallback timer at 31-35 us, the swing falls to regulation: XIN envelope drift over
                           # 2 us at 80 us: tt +0.8 %, ss/125C +0.1 %, ff/-40C -5.3 % (tb_startup's reduced-Q run)
T_EDGE_S = 1e-6            # supply step edges (the brief's 1 us)
T_DWELL_S = 8e-6           # each supply level, edge included (tt: swing back within 2 % in < 0.2 us)
REF_S = 2e-6               # reference and settled-frequency windows
REG_DRIFT_MAX = 0.03       # regulated before the first step: envelope moves < 3 % over 2 REF_S
SETTLE_BAND = 0.02         # diagnostic settling band
T_MAX_S = 1e-9
ROWS = ("line_valid_glitch", "line_swing_dev_pct", "line_freq_push_ppm")


def levels(vdd_v: float) -> tuple[float, float, float]:
    """Supply levels (V) after regulation: far limit first, then the other, then back."""
    row = load_spec().row("supply_v")
    lo, hi = row.min, row.max
    return (hi, lo, hi) if vdd_v <= (lo + hi) / 2 else (lo, hi, lo)


def schedule(vdd_v: float) -> tuple[str, list[tuple[float, float, float]], float]:
    """(VDD pwl text, [(t_step_start, t_dwell_end, level V)], t_stop) for a corner supply vdd_v."""
    pts, steps, t = [(0.0, vdd_v), (T_REG_S, vdd_v)], [], T_REG_S
    for lvl in levels(vdd_v):
        pts += [(t + T_EDGE_S, lvl)]
        steps.append((t, t + T_DWELL_S, lvl))
        t += T_DWELL_S
        pts += [(t, lvl)]
    return " ".join(f"{a:.9g} {b:.6g}" for a, b in pts), steps, t


def _push_ctxs(ctx: Context) -> list[Context]:
    """Contexts of the pushing decks: the corner at the supply row's low limit, its own supply, high limit."""
    row = load_spec().row("supply_v")
    return [replace(ctx, corner=replace(ctx.corner, vdd_v=v)) for v in (row.min, ctx.corner.vdd_v, row.max)]


def jobs(ctx: Context) -> list[Job]:
    """The transient deck (start-up, regulation, three supply steps) and three small-signal pushing decks."""
    c = ctx.corner
    push = [replace(tb_trim.jobs(pc)[0], name=ctx.name(NAME, f"push_{tag}"))
            for tag, pc in zip(("lo", "c", "hi"), _push_ctxs(ctx))]
    vpwl, _, t_stop = schedule(c.vdd_v)
    bits = {f"B{k}": (CODE >> k) & 1 for k in range(5)}
    params = {"CRYSTAL": crystal_include("reduced_q"), "VPWL": vpwl, "TEN": T_EN_S, "TSTOP": t_stop,
              "TMAX": T_MAX_S, "TOP": TOP, **bits, **ctx.base_params()}
    return [Job(repo_root() / "bench" / "tb_linestep.spice", c.process, c.temp_c, c.vdd_v,
                tuple(params.items()), name=ctx.name(NAME), timeout_s=top_timeout_s(t_stop))] + push


def settle_time(tc: np.ndarray, pp: np.ndarray, ref: float, t0: float, t1: float, band: float) -> float:
    """Time (s) after t0 from which the envelope pp stays within ref*(1 +/- band) up to t1; 0 if it never
    leaves; nan if it is still outside at t1."""
    sel = (tc >= t0) & (tc <= t1)
    out = np.flatnonzero(abs(pp[sel] / ref - 1) > band)
    if not len(out):
        return 0.0
    if out[-1] == np.count_nonzero(sel) - 1:
        return math.nan
    return float(tc[sel][out[-1] + 1] - t0)


def line_figures(t, xin, valid, vdd_corner_v: float, steps, q_scale: float) -> dict:
    """Figures of one run (pure; arrays in s and V). Raises ValueError if the block is not regulated
    before the first step or VALID is not high then."""
    t1 = steps[0][0]
    tc, pp = m.envelope(t, xin, 1 / F_HZ, t0=t1 - 3 * REF_S, t1=t[-1])
    ref = float(np.mean(pp[(tc >= t1 - REF_S) & (tc < t1)]))
    early = float(np.mean(pp[(tc >= t1 - 2 * REF_S) & (tc < t1 - REF_S)]))
    if abs(ref / early - 1) > REG_DRIFT_MAX:
        raise ValueError(f"not regulated before the first supply step: XIN envelope moved "
                         f"{100 * (ref / early - 1):.1f} % over {2 * REF_S * 1e6:g} us (T_REG_S too short)")
    half = vdd_corner_v / 2
    if float(np.interp(t1, t, valid)) < half:
        raise ValueError("VALID is not high before the first supply step")
    f_ref = m.frequency(t, xin, t0=t1 - REF_S, t1=t1)
    after = tc >= t1
    f_dev = [(m.frequency(t, xin, t0=end - REF_S, t1=end) / f_ref - 1) * 1e6 / q_scale for _, end, _ in steps]
    # VALID follows the rail: a fall is a crossing of half the lowest supply level it sees
    glitch_level = min(vdd_corner_v, *(lvl for *_, lvl in steps)) / 2
    return {
        "line_valid_glitch": float(len(m.crossings(t, valid, glitch_level, rising=False, t0=t1))),
        "line_swing_dev_pct": float(100 * np.max(abs(pp[after] / ref - 1))),
        "ref_pp_v": ref, "freq_dev_transient_ppm": f_dev,
        "t_settle_s": [settle_time(tc, pp, ref, a, b, SETTLE_BAND) for a, b, _ in steps],
    }


def pushing_ppm(push_results, vdd_lo_c_hi: tuple[float, float, float]) -> dict:
    """Static pushing (full-Q ppm) at the nominal code from the three tb_trim results (low limit, corner
    supply, high limit): {"line_freq_push_ppm": the larger in magnitude, "push_lo_ppm", "push_hi_ppm"}."""
    f = []
    for res, v in zip(push_results, vdd_lo_c_hi):
        tb_trim.check_op(res, v)
        f.append(tb_trim.freqs_hz(res)[CODE])
    lo, hi = (f[0] / f[1] - 1) * 1e6, (f[2] / f[1] - 1) * 1e6
    return {"line_freq_push_ppm": float(max(lo, hi, key=abs)), "push_lo_ppm": float(lo), "push_hi_ppm": float(hi)}


def figures(ctx: Context, results) -> dict:
    """All figures at this corner from jobs(ctx)'s results. A block that is not regulated (or not valid)
    before the first step is a design failure, not a tool error: its transient rows are nan (fail) and
    "reason" says why."""
    res, *push = results
    _, steps, _ = schedule(ctx.corner.vdd_v)
    t = res.vec("tran", "time")
    q = load_crystals()["reduced_q"].q_scale
    fig = pushing_ppm(push, tuple(pc.corner.vdd_v for pc in _push_ctxs(ctx)))
    try:
        fig.update(line_figures(t, res.vec("tran", "v(xin)"), res.vec("tran", "v(valid)"), ctx.corner.vdd_v,
                                steps, q))
    except ValueError as exc:
        fig.update({"line_valid_glitch": math.nan, "line_swing_dev_pct": math.nan,
                    "reason": f"{res.name}: {exc}"})
    return fig


def rows(ctx: Context, results) -> list:
    """The three line-step rows at this corner."""
    fig = figures(ctx, results)
    return [measurement(r, ctx.corner, ctx.netlist_kind, fig[r]) for r in ROWS]
