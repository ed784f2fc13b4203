"""tb_readback as a flow bench: the detector readback of every trim code -> row trim_nonmono.

The thesis's PSIV readback (Ch. 3.5): detector voltages at two nodes read against each other. In whirlo_xo16m
rms_det senses XIN (DET, held at the loop's target by the amplitude regulation) and rms_sense senses XOUT
(DETO). The XOUT swing goes about as C1/C2, so each trim step (C2 up by one LSB) lowers it and DETO rises:
the readback r = DETO - DET (V) must rise at every one of the 31 code steps. trim_nonmono counts the steps
where it does not (a stuck or swapped bit gives a backward or null step).

Method (bench/tb_readback.spice): the motional arm is an ideal 16 MHz current source sized for the regulated
XIN swing (vxin_target_pp_v) at the nominal code, the core sits at tb_trim's regulated bias, so no crystal
start-up is simulated. Two decks (PARTS, 16 codes each, run in parallel); in each one transient from the
state after the chirp's hand-over (core, chirp cell, squarer enabled at the operating point; the deck says why
that is faithful), the PTAT bias enabled at T_EN_S and the motional current ramped in over T_RAMP_S: the first
code is held T_SETTLE_S (bias start-up ~5 us, DETO charging from 0 V: rms_sense has no pre-charge), then
every code for T_DWELL_S; r is the mean over the last T_READ_S
of each dwell (8 periods: the filter's 16 MHz ripple averages out). A code step settles with ~0.4 us delay
and then a ~0.6 us time constant (tt; RF CF ~0.4 us and the diode's 1/gm on ~1.5 pF), so 3 us leave ~3 %.
Why the dwell must settle: a reading that lags towards the previous code can hide a backward step smaller
than the lag (a first-order lag of fraction e hides a backward step below e times the forward step before
it). The drift of r inside each read window is returned (drift_v) and the row is an error, not a number, if
it exceeds DRIFT_MAX_V or DRIFT_FRAC of the step into the code, whichever is larger.
Units: V, s, A.
"""
from __future__ import annotations

import math

import numpy as np

from whirlo.benches import Context
from whirlo.benches.common import CODES, top_timeout_s
from whirlo.benches.tb_trim import I_BST_A, I_REG_A
from whirlo.crystal import load_crystals
from whirlo.oscfreq import nonmonotonic_steps
from whirlo.pdk import repo_root
from whirlo.rows import measurement
from whirlo.sim import Job, SimError
from whirlo.spec import load_spec

NAME = "tb_readback"
T_EN_S = 10e-9            # the PTAT bias's enable rises (core, chirp, squarer are enabled at the operating point)
T_RAMP_S = 2e-6           # motional-current envelope ramp (no net charge across the pins)
T_SETTLE_S = 15e-6        # first code: bias start-up (~5 us), detectors settle
T_DWELL_S = 3e-6          # each further code: ~0.4 us delay + 0.6 us time constant -> ~97 % settled
T_READ_S = 0.5e-6         # read window at the end of each dwell
T_EDGE_S = 5e-9           # gate edges
T_MAX_S = 1e-9            # max step: 62 points per 16 MHz period (as tb_startup)
# two decks of consecutive codes, each with its own settling (run in parallel: half the wall time on 2 cores)
PARTS = (tuple(range(0, CODES // 2)), tuple(range(CODES // 2, CODES)))
NOMINAL_CODE = 13         # code at the crystal's CL = 10 pF (docs/sizing.md)
DRIFT_MAX_V = 0.2e-3      # settling guard: well under the smallest code step (0.73 mV, ss/125C code 29)
DRIFT_FRAC = 0.05         # ... or 5 % of the step into the code, if larger
ROWS = ("trim_nonmono",)


def motional_peak_a(design: dict, c3_f: float, code: int = NOMINAL_CODE) -> float:
    """Peak motional current (A) that gives the regulated XIN swing at `code`: XIN carries C1 to ground and C3
    to XOUT, which swings ~C1/C2 times XIN in opposite phase: I = w (C1 + C3 (1 + C1/C2)) Vpp/2."""
    c1 = design["c1_f"]
    c2 = design["c2_min_f"] + code * design["trim_lsb_f"]
    w = 2 * math.pi * design["f_target_hz"]
    return w * (c1 + c3_f * (1 + c1 / c2)) * design["vxin_target_pp_v"] / 2


def schedule(codes: list[int], vdd_v: float) -> tuple[dict[str, str], list[tuple[int, float, float]], float]:
    """Gate schedules for `codes` in order: ({PWL0..4: 'pwl point list'}, [(code, t_read0, t_read1)], t_stop).

    Code codes[0] holds from 0 to T_SETTLE_S, each next code for T_DWELL_S; edges T_EDGE_S wide."""
    if not codes or any(not 0 <= c < CODES for c in codes):
        raise ValueError(f"trim codes must lie in 0..{CODES - 1}: {codes}")
    starts = [0.0] + [T_SETTLE_S + i * T_DWELL_S for i in range(len(codes) - 1)]
    t_stop = T_SETTLE_S + (len(codes) - 1) * T_DWELL_S
    ends = starts[1:] + [t_stop]
    pwl = {}
    for k in range(5):
        levels = [vdd_v if code >> k & 1 else 0.0 for code in codes]
        pts = [(0.0, levels[0])]
        for t0, prev, v in zip(starts[1:], levels, levels[1:]):
            pts += [(t0, prev), (t0 + T_EDGE_S, v)]
        pts.append((t_stop, levels[-1]))
        pwl[f"PWL{k}"] = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    windows = [(c, t1 - T_READ_S, t1) for c, t1 in zip(codes, ends)]
    return pwl, windows, t_stop


def jobs(ctx: Context, codes: list[int] | None = None) -> list[Job]:
    """The decks of a sweep: one per part of PARTS (all 32 codes), or one deck for the given `codes`."""
    c = ctx.corner
    parts = PARTS if codes is None else (list(codes),)
    design = load_spec().design
    c0 = load_crystals()["nominal"].c0_f
    out = []
    for i, part in enumerate(parts):
        pwl, _, t_stop = schedule(list(part), c.vdd_v)
        params = {"C0": c0, "IREG": I_REG_A, "IBST": I_BST_A, "FHZ": design["f_target_hz"],
                  "IM": motional_peak_a(design, c0 + 1e-12), "TEN": T_EN_S, "TRAMP": T_RAMP_S, "TSTOP": t_stop,
                  "TMAX": T_MAX_S,
                  **pwl, **ctx.base_params()}
        out.append(Job(repo_root() / "bench" / "tb_readback.spice", c.process, c.temp_c, c.vdd_v,
                       tuple(params.items()), name=ctx.name(NAME, f"p{i}" if codes is None else ""),
                       timeout_s=top_timeout_s(t_stop)))
    return out


def window_means(t: np.ndarray, y: np.ndarray, windows) -> np.ndarray:
    """Mean of y over each (code, t0, t1) window (trapezoid, by time); ValueError on an empty window."""
    out = []
    for code, t0, t1 in windows:
        sel = (t >= t0) & (t <= t1)
        if np.count_nonzero(sel) < 2:
            raise ValueError(f"read window of code {code} ({t0:.3g}-{t1:.3g} s) holds no samples")
        out.append(np.trapezoid(y[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    return np.array(out)


def window_pp(t: np.ndarray, y: np.ndarray, windows) -> np.ndarray:
    """Peak-to-peak of y over each read window (V)."""
    return np.array([np.ptp(y[(t >= t0) & (t <= t1)]) for _, t0, t1 in windows])


def readback(res, windows) -> dict[str, np.ndarray]:
    """Per code of `windows`: det, deto, r = deto - det (V), drift_v (r over the second half of the read window
    minus the first half, V: how far from settled), xin_pp, xout_pp (V)."""
    t = res.vec("readback", "time")
    v = {n: np.real(res.vec("readback", f"v({n})")) for n in ("det", "deto", "xin", "xout")}
    det, deto = window_means(t, v["det"], windows), window_means(t, v["deto"], windows)
    r_t = v["deto"] - v["det"]
    first = [(c, t0, (t0 + t1) / 2) for c, t0, t1 in windows]
    second = [(c, (t0 + t1) / 2, t1) for c, t0, t1 in windows]
    return {"det": det, "deto": deto, "r": deto - det,
            "drift_v": window_means(t, r_t, second) - window_means(t, r_t, first),
            "xin_pp": window_pp(t, v["xin"], windows), "xout_pp": window_pp(t, v["xout"], windows)}


def check_swing(rb: dict[str, np.ndarray], vdd_v: float) -> None:
    """Raise SimError if XIN does not swing as the bench intends (0.3-1.0 Vpp) or XOUT clips at the rails:
    a readback of a wrong operating point is not a measurement."""
    bad = [i for i, (a, b) in enumerate(zip(rb["xin_pp"], rb["xout_pp"])) if not (0.3 < a < 1.0 and b < vdd_v)]
    if bad:
        raise SimError(f"tb_readback: pin swings outside the bench's range at code positions {bad}: "
                       f"XIN {rb['xin_pp'][bad]} Vpp, XOUT {rb['xout_pp'][bad]} Vpp")


def check_settled(rb: dict[str, np.ndarray]) -> None:
    """Raise SimError if r still moves within a read window by more than DRIFT_MAX_V or DRIFT_FRAC of the
    step into that code, whichever is larger (the dwell is too short for this corner: readings would lag
    and could hide a backward step). The residual of a first-order settling scales with its step, so large
    steps (a faulty bank's 3-LSB backward step) get a proportional allowance; small ones the absolute one."""
    step = np.abs(np.diff(rb["r"], prepend=rb["r"][0]))
    allowed = np.maximum(DRIFT_MAX_V, DRIFT_FRAC * step)
    bad = np.flatnonzero(abs(rb["drift_v"]) > allowed)
    if len(bad):
        raise SimError(f"tb_readback: readback not settled at code positions {list(bad)}: drift "
                       f"{rb['drift_v'][bad] * 1e3} mV within the {T_READ_S * 1e6:g} us read window "
                       f"(allowed {allowed[bad] * 1e3} mV)")


def figures(r_v: np.ndarray) -> dict[str, float]:
    """trim_nonmono (steps where r does not rise), smallest and largest step (V) of a readback sweep."""
    d = np.diff(np.asarray(r_v, dtype=float))
    return {"trim_nonmono": float(nonmonotonic_steps(r_v, increasing=True)),
            "step_min_v": float(d.min()), "step_max_v": float(d.max())}


def sweep(results, parts, vdd_v: float) -> dict[str, np.ndarray]:
    """readback() of each part's result, joined in code order (parts: the code lists of the decks)."""
    pieces = [readback(res, schedule(list(p), vdd_v)[1]) for res, p in zip(results, parts)]
    return {k: np.concatenate([p[k] for p in pieces]) for k in pieces[0]}


def rows(ctx: Context, results) -> list:
    """trim_nonmono at this corner from the 32-code sweep (the PARTS decks of jobs(ctx))."""
    rb = sweep(results, PARTS, ctx.corner.vdd_v)
    check_swing(rb, ctx.corner.vdd_v)
    check_settled(rb)
    fig = figures(rb["r"])
    return [measurement(r, ctx.corner, ctx.netlist_kind, fig[r]) for r in ROWS]
