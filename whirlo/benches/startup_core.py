"""Chirp-injection and hand-over figures of a start-up run, shared by the core bench (tests/test_bench_core.py,
deck bench/tb_startup_core.spice) and the top-level bench (tb_startup, deck bench/tb_startup_fullq.spice).

Pure functions of a SimResult's tran.raw (v(xin), i(vdd), the motional branch current and the chirp cell's
hand-over node E2) and of scalars (SI units).
"""
from __future__ import annotations

from whirlo import chirp
from whirlo import measure as m
from whirlo.crystal import load_crystals

F_HZ = 16e6
MOTIONAL = "i(l.xxtal.lxtalm)"       # motional branch current of the bench's crystal instance Xxtal
IM_SPAN_S = 1e-6                     # span before the hand-over over which the injected current is read
GROWTH_SKIP_S = 2e-6                 # after release: the amplifier settles, then the growth fit starts


def handover_s(res, e2: str, vdd_v: float, t_en_s: float) -> float:
    """Release time (s from EN): E2 (pin short opens) rising through VDD/2. Raises ValueError if it never does."""
    t = res.vec("tran", "time")
    return m.threshold_time(t, res.vec("tran", e2), vdd_v / 2, t0=t_en_s) - t_en_s


def chirp_figures(res, t_en_s: float, vdd_v: float, e2: str, crystal: str = "nominal") -> dict[str, float]:
    """Sweep and injection figures of a run with the full-Q crystal (times from EN, s).

    t_rel_s: release (E2); t_end_s: the last XIN toggle of the sweep (the short follows it); sweep figures of
    whirlo.chirp.sweep_figures (f_min_hz, f_max_hz, t_cross_s from EN, rate_hz_per_s) from XIN's rising
    crossings of VDD/2 before the end; im_chirp_a: motional peak over the IM_SPAN_S before the end;
    im_model_a: V1/(2 Lm)/sqrt(rate) with V1 = (4/pi) VDD; i_chirp_a: mean supply current over the sweep."""
    t = res.vec("tran", "time")
    xin, im = res.vec("tran", "v(xin)"), res.vec("tran", MOTIONAL)
    t_rel = handover_s(res, e2, vdd_v, t_en_s)
    tm, f = chirp.instantaneous_frequency(t, xin, vdd_v / 2, t0=t_en_s, t1=t_en_s + t_rel)
    t_end = float(tm[-1]) + 0.5 / f[-1]
    fig = chirp.sweep_figures(tm[2:], f[2:], load_crystals()[crystal].fs_hz)   # skip the start-up edges
    fig["t_cross_s"] -= t_en_s
    lm = load_crystals()[crystal].sim_lm_h
    fig.update(t_rel_s=t_rel, t_end_s=t_end - t_en_s,
               im_chirp_a=m.peak_to_peak(t, im, t0=t_end - IM_SPAN_S, t1=t_end) / 2,
               im_model_a=chirp.injected_current_a(chirp.drive_fundamental_v(vdd_v), lm, fig["rate_hz_per_s"]),
               i_chirp_a=m.mean(t, -res.vec("tran", "i(vdd)"), t0=t_en_s, t1=t_end))
    return fig


def growth_figures(res, t_rel_s: float, t_en_s: float, t1_s: float | None = None) -> dict[str, float]:
    """Envelope growth after the release: tau_fit_s over [release + GROWTH_SKIP_S, t1_s or the end] and the
    motional peak just after the release (im_rel_a). Raises ValueError if the window is too short."""
    t = res.vec("tran", "time")
    im = res.vec("tran", MOTIONAL)
    t0 = t_en_s + t_rel_s + GROWTH_SKIP_S
    tau = m.growth_tau(t, im, 1 / F_HZ, t0=t0, t1=t1_s)
    return {"tau_fit_s": tau,
            "im_rel_a": m.peak_to_peak(t, im, t0=t0 - GROWTH_SKIP_S / 2, t1=t0) / 2}


def energy_to_s(res, t_en_s: float, t1_s: float, vdd_v: float) -> float:
    """Supply energy (J) from EN to t1_s (absolute)."""
    t = res.vec("tran", "time")
    idd = -res.vec("tran", "i(vdd)")
    return m.energy(t, idd, idd * 0 + vdd_v, t0=t_en_s, t1=t1_s)


def tau_small_signal_s(rez_ohm: float, crystal: str = "nominal") -> float:
    """Growth time constant (s) of the full-Q crystal at a small-signal Re(Z) (ohm): 2 Lm / (|Re Z| - Rm).
    Raises ValueError if Re(Z) does not overcome Rm (no start-up)."""
    x = load_crystals()[crystal]
    if rez_ohm >= 0 or -rez_ohm <= x.rm_ohm:
        raise ValueError(f"Re(Z) = {rez_ohm:.1f} ohm does not overcome Rm = {x.rm_ohm:g} ohm: no start-up")
    return 2 * x.lm_h / (-rez_ohm - x.rm_ohm)

