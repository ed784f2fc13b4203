"""tb_enable_cycles as a flow bench: the top cell through N_CYCLES enable/disable cycles with the reduced-Q
crystal (bench/tb_enable_cycles.spice), and its disabled supply current. Rows: t_valid_off (worst cycle),
valid_cycle_faults (added: cycles whose VALID never rose or dropped while EN was high), i_leak_dis (at 27 C
corners only, as the row states).

Method (SI units):
  * EN schedule: low for T_EN0_S, then N_CYCLES times high for T_ON_S and low for the cycle's T_OFF_S. The
    off times differ (OFF_TIMES_S) so that each restart meets the still-ringing crystal at another phase and
    residual amplitude: the chirp must start it whatever it meets (at q 100 the motional current decays
    with 2 Lm / Rm ~ 54 us, so 1-3 us off leave 95-98 % of it; at full Q the same residual follows 0.1-0.3 ms
    off, a realistic duty-cycled radio).
  * Per cycle: t_assert (EN rise to the first VALID rise, VDD/2 crossings), whether VALID then stays high
    until EN falls (no chatter after the boost hand-over), t_off (EN fall to VALID fall). A cycle whose VALID
    never rises, or drops while EN is high, counts in valid_cycle_faults (a lock-up or chatter is a failure,
    never skipped); a cycle whose deassert cannot be measured makes t_valid_off nan (it fails).
    Seen at ff/-40C/1.98V (cycle 3, 1.5 us off): VALID rose 1.5 us after EN on the residual ring (0.34 Vpp,
    at the valid threshold), the boost handed over, the swing decayed, VALID fell at 3.8 us, the boost came
    back and VALID rose again at 6.4 us.
  * How the assert times relate to full Q: at q 100 VALID comes from the chirp cell's fallback timer (the
    swing is above the valid level from the hand-over on, so the detector's raw flag never drops to arm the
    gate); at full Q it comes from the detector after the growth (~0.2 ms, tb_startup's full-Q t_valid row).
    This bench holds repeatability, the chirp and the VALID gate's arming in every cycle and the deassert,
    not t_valid.
  * t_valid_off: the largest t_off over the cycles. VALID = NOR(comparator, not RUN) with RUN gated by EN
    (netlist/valid.spice), so it falls within gate delays of EN.
  * i_leak_dis: IDD of the operating point at t = 0 (EN low, every block powered down, DC settled): the
    quiet measurement. The mean IDD over the last 1 us of the last off period is kept as a diagnostic
    (it still holds the crystal's ring-down through the pin holds and the decay of internal nodes).
"""
from __future__ import annotations

import math

import numpy as np

from whirlo import measure as m
from whirlo.benches import Context
from whirlo.benches.common import crystal_include, gates, top_timeout_s
from whirlo.pdk import repo_root
from whirlo.rows import measurement
from whirlo.sim import Job, SimError
from whirlo.spec import load_spec

NAME = "tb_enable_cycles"
TOP = "whirlo_xo16m"
CODE = 13                  # trim code at the crystal's nominal CL (as tb_startup)
T_EN0_S = 0.1e-6           # EN low at first (the op is the disabled state)
# q 100 with xo_chirp: the sweep runs ~25 us; the chirp leaves ~q_scale times the full-Q motional current, so
# the swing is above the valid level at the hand-over, VALR never drops and VALID comes from the chirp cell's
# fallback timer E3 (~13 us after the hand-over): VALID ~40-45 us after EN (tb_startup's reduced-Q run). The
# former 14 us (xo_kick: VALID at ~9.5 us) ends every cycle inside the sweep: measured at tt, XIN still driven
# rail to rail (1.8-2.5 Vpp) and VALID low through 0-14 us. 55 us leaves ~10 us to see VALID stay high.
T_ON_S = 55e-6
OFF_TIMES_S = (1e-6, 2.5e-6, 1.5e-6, 3e-6, 2e-6)  # one per cycle (the last one also ends the run)
T_EDGE_S = 1e-9            # EN edges
T_MAX_S = 1e-9             # 62 points per 16 MHz period, as tb_startup
ROWS = ("t_valid_off", "valid_cycle_faults", "i_leak_dis")


def schedule(on_s: float = T_ON_S, off_s: tuple = OFF_TIMES_S, t0_s: float = T_EN0_S):
    """EN timing: ([(t_rise, t_fall, t_next_rise_or_end) per cycle], t_stop), all in s."""
    cycles, t = [], t0_s
    for off in off_s:
        rise, fall = t, t + on_s
        cycles.append((rise, fall, fall + off))
        t = fall + off
    return cycles, t


def enpwl(cycles, vdd_v: float) -> str:
    """EN as a pwl point list (s, V): 0 V before the first rise, vdd_v while on, edges T_EDGE_S wide."""
    pts = [(0.0, 0.0)]
    for rise, fall, _ in cycles:
        pts += [(rise, 0.0), (rise + T_EDGE_S, vdd_v), (fall, vdd_v), (fall + T_EDGE_S, 0.0)]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)


def jobs(ctx: Context, on_s: float = T_ON_S, off_s: tuple = OFF_TIMES_S) -> list[Job]:
    """One deck: op with EN low, then the cycles (fewer or shorter ones only for the planted-fault tests)."""
    c = ctx.corner
    cycles, t_stop = schedule(on_s, off_s)
    params = {"CRYSTAL": crystal_include("reduced_q"), "ENPWL": enpwl(cycles, c.vdd_v), "TSTOP": t_stop,
              "TMAX": T_MAX_S, "TOP": TOP, **gates(CODE, c.vdd_v, prefix="T"), **ctx.base_params()}
    return [Job(repo_root() / "bench" / "tb_enable_cycles.spice", c.process, c.temp_c, c.vdd_v,
                tuple(params.items()), name=ctx.name(NAME), timeout_s=top_timeout_s(t_stop))]


def cycle_figures(t: np.ndarray, en: np.ndarray, valid: np.ndarray, vdd_v: float, cycles) -> list[dict]:
    """Per cycle (pure, arrays in s and V; crossings at vdd_v / 2):
    t_assert_s  EN rise to the first VALID rise (nan if none while EN is high),
    stays_high  VALID rose and did not fall again before EN's falling edge began,
    t_off_s     EN fall to VALID's first fall from the start of EN's edge on (nan if VALID was not high when
                the edge began, or did not fall before the next rise; negative if it fell inside the edge).
    All VALID crossings are taken over the whole cycle and then split by time: a window cut at EN's crossing
    would drop a VALID crossing whose two straddling samples lie on both sides of it (coarse time steps)."""
    half = vdd_v / 2
    out = []
    for rise, fall, nxt in cycles:
        en_up = m.crossings(t, en, half, rising=True, t0=rise - T_EDGE_S, t1=rise + 10 * T_EDGE_S)
        en_dn = m.crossings(t, en, half, rising=False, t0=fall - T_EDGE_S, t1=fall + 10 * T_EDGE_S)
        if not len(en_up) or not len(en_dn):
            raise ValueError(f"EN edge missing in the cycle starting at {rise:.3g} s")
        ups = m.crossings(t, valid, half, rising=True, t0=rise, t1=nxt)
        downs = m.crossings(t, valid, half, rising=False, t0=rise, t1=nxt)
        up = ups[ups < fall]
        asserted = len(up) > 0
        edge_start = fall
        chatter = asserted and bool(np.any((downs > up[0]) & (downs < edge_start)))
        high_at_edge = asserted and float(np.interp(edge_start, t, valid)) > half
        deassert = downs[downs >= edge_start]
        out.append({
            "t_assert_s": float(up[0] - en_up[0]) if asserted else math.nan,
            "stays_high": bool(asserted and not chatter),
            "t_off_s": float(deassert[0] - en_dn[0]) if high_at_edge and len(deassert) else math.nan,
            "valid_low_at_next": bool(float(np.interp(nxt, t, valid)) < half),
        })
    return out


def check_op(res, vdd_v: float) -> None:
    """Raise SimError if the disabled operating point puts a pin outside the rails (a false root)."""
    for key in ("vxin_off", "vxout_off"):
        v = res.values[key]
        if not -0.1 <= v <= vdd_v + 0.1:
            raise SimError(f"deck {res.name}: non-physical disabled operating point, {key} = {v:.3g} V")


def figures(ctx: Context, res, on_s: float = T_ON_S, off_s: tuple = OFF_TIMES_S) -> dict:
    """Row values and per-cycle diagnostics of one run made by jobs(ctx, on_s, off_s)."""
    vdd = ctx.corner.vdd_v
    check_op(res, vdd)
    cycles, _ = schedule(on_s, off_s)
    t = res.vec("tran", "time")
    per = cycle_figures(t, res.vec("tran", "v(en)"), res.vec("tran", "v(valid)"), vdd, cycles)
    idd = -res.vec("tran", "i(vdd)")
    _, last_fall, t_end = cycles[-1]
    offs = [c["t_off_s"] for c in per]
    return {
        "cycles": per,
        # a cycle without a measurable deassert (VALID not high when EN fell, or never falling) makes the
        # worst case nan: the row fails, never averaged away
        "t_valid_off": math.nan if any(math.isnan(x) for x in offs) else max(offs),
        # cycles where VALID never rose or dropped while EN was high (lock-up, chatter)
        "valid_cycle_faults": float(sum(not c["stays_high"] for c in per)),
        "all_stay_high": all(c["stays_high"] for c in per),
        "i_leak_dis": res.values["idd_off"],
        "idd_last_off_a": m.mean(t, idd, t0=t_end - 1e-6, t1=t_end),
        "t_assert_max_s": max(c["t_assert_s"] for c in per),
    }


def rows(ctx: Context, results) -> list:
    """t_valid_off and valid_cycle_faults at every corner; i_leak_dis at 27 C corners (the row holds only
    there)."""
    fig = figures(ctx, results[0])
    out = [measurement(r, ctx.corner, ctx.netlist_kind, fig[r]) for r in ("t_valid_off", "valid_cycle_faults")]
    if ctx.corner.temp_c == load_spec().row("i_leak_dis").temp_c:
        out.append(measurement("i_leak_dis", ctx.corner, ctx.netlist_kind, fig["i_leak_dis"]))
    return out
