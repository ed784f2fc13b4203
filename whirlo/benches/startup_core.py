"""Reduced-Q start-up figures and their full-Q prediction, shared by the core bench test
(tests/test_bench_core.py, deck bench/tb_startup_core.spice) and the top-level bench (tb_startup).

Pure functions of a SimResult's tran.raw (v(xin), v(xout), i(vdd), the motional branch current) and of
scalars (SI units). The method is whirlo.startup_pred's; the small-signal tau comes from tb_negres's Re(Z).
"""
from __future__ import annotations

from dataclasses import replace

import numpy as np

from whirlo import measure as m
from whirlo import pierce
from whirlo import startup_pred as sp
from whirlo.crystal import load_crystals
from whirlo.envelope import full_q_growth_s

F_HZ = 16e6
MOTIONAL = "i(l.xxtal.lxtalm)"       # motional branch current of the bench's crystal instance Xxtal
KICK_SPAN_S = 0.12e-6                # pin waveform window of the kick estimate (pull-up, short, settling)
SETTLE_SPAN_S = 6e-6                 # span over which the final envelope drift is read


def tau_reduced(rez_ohm: float, q_scale: float = 100.0) -> float:
    """Small-signal growth time constant (s) of the reduced-Q nominal crystal for a given Re(Z) (ohm).

    Raises ValueError if Re(Z) is not negative (a loss, never growth)."""
    x = replace(load_crystals()["reduced_q"], q_scale=q_scale)
    if rez_ohm >= 0:
        raise ValueError(f"Re(Z) = {rez_ohm:.1f} ohm is not negative: no start-up")
    return pierce.tau_growth(x.sim_lm_h, rez_ohm, x.rm_ohm)


def startup_figures(res, t_en_s: float, t_ho_s: float, valid_pp_v: float, k: float = 100.0,
                    vdd_v: float = 1.8, release_window_s: tuple = (0.3e-6, 2e-6)) -> dict[str, float]:
    """Start-up figures of a run at q_scale k from tran.raw.

    t_en_s: enable edge; t_ho_s: hand-over (boost off) time; valid_pp_v: XIN swing counted as valid (V pp);
    release_window_s: (from, to) after EN where growth starts (startup_pred.trajectory takes the envelope
    minimum in it as the release).
    Returns the whirlo.startup_pred.trajectory figures (times from EN) plus im_kick_est_a (kick estimated
    from the pin waveform), handover_dip (lowest XIN envelope within 3 us after t_ho over its value at t_ho),
    late_drift (envelope change over the last SETTLE_SPAN_S, relative), xin_pp_v / xout_pp_v / f_hz /
    i_steady_a over the last 2 us, i_boost_a (mean IDD from release to valid) and energy_to_valid_r_j.
    """
    t = res.vec("tran", "time")
    xin, xout, idd = res.vec("tran", "v(xin)"), res.vec("tran", "v(xout)"), -res.vec("tran", "i(vdd)")
    fig = sp.trajectory(t, xin, xout, res.vec("tran", MOTIONAL), t_en_s, F_HZ, valid_pp_v,
                        release_window_s=release_window_s)
    x = replace(load_crystals()["reduced_q"], q_scale=k)
    win = (t >= t_en_s - 1e-9) & (t <= t_en_s + KICK_SPAN_S)
    fig["im_kick_est_a"] = sp.kick_estimate_a(t[win], (xin - xout)[win], F_HZ, x.sim_lm_h, x.sim_cm_f)
    t_end = t[-1] - 2e-6
    t_valid = fig["t_valid_s"] + t_en_s
    tc, pp = m.envelope(t, xin, 1 / F_HZ)
    at_ho = float(np.interp(t_ho_s, tc, pp))
    fig.update({
        "handover_dip": float(pp[(tc > t_ho_s) & (tc < t_ho_s + 3e-6)].min() / at_ho),
        "late_drift": float(np.interp(t_end, tc, pp) / np.interp(t_end - SETTLE_SPAN_S, tc, pp) - 1),
        "xin_pp_v": m.peak_to_peak(t, xin, t0=t_end), "xout_pp_v": m.peak_to_peak(t, xout, t0=t_end),
        "f_hz": m.frequency(t, xin, t0=t_end - 2e-6), "i_steady_a": m.mean(t, idd, t0=t_end),
        "i_boost_a": m.mean(t, idd, t0=t_en_s + fig["t_rel_s"], t1=t_valid),
        "energy_to_valid_r_j": m.energy(t, idd, np.full_like(t, vdd_v), t0=t_en_s, t1=t_valid)})
    return fig


def predict_full(fig: dict, tau_r_s: float, k: float, vdd_v: float = 1.8) -> dict[str, float]:
    """Full-Q EN-to-valid (s) and energy (J) from a run at q_scale k (whirlo.startup_pred), plus the plain
    exponential envelope model (whirlo.envelope.full_q_growth_s from the fitted tau and EN intercept).

    Energy: the boost-phase mean current i_boost_a drawn for the whole predicted time (the boost dominates)."""
    t_full = sp.predict_full_q_s(fig["t_rel_s"], fig["t_valid_s"], tau_r_s, fig["im_kick_a"], fig["im_rel_a"], k)
    t_exp = full_q_growth_s(fig["tau_fit_s"], fig["im0_en_a"], fig["im_valid_a"], k)
    return {"t_valid_full_s": t_full, "t_valid_full_exp_model_s": t_exp,
            "energy_full_j": vdd_v * fig["i_boost_a"] * t_full}
