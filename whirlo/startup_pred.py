"""Full-Q enable-to-valid prediction from a reduced-Q start-up transient (pure functions, SI units).

A reduced-Q crystal (Lm / k, Cm * k) keeps every node impedance, so the start-up trajectory seen at the pins
is the full-Q one with time stretched by k once the motional current Im is the same. Three parts:

1. Kick (t < t_rel): the enable sequence (xo_kick) moves the crystal pins within ~50 ns. The motional current
   it excites is set by the spectrum of the pin voltage at the crystal frequency,
   Im0 = sqrt(Cm / Lm) |sum dV(t) exp(-j w t)|  (a step dV gives dV sqrt(Cm/Lm); the edge time enters as sinc),
   so it scales as 1/k for the full crystal (sqrt(Cm/Lm) falls by k). The pins are then shorted for ~1 us
   while the boost settles; the loss over that short decays Im by a factor r at reduced Q, by r^(1/k) at
   full Q (the decay rate R / 2Lm scales with 1/Lm).
2. Small-signal growth: the full-Q current starts k times lower and needs ln(k) - (1 - 1/k) ln(1/r) time
   constants tau_full = k tau_r (tau_r = 2 Lm_r / (|Re Z| - Rm), from the small-signal bench) to reach the
   current the reduced-Q run had at release.
3. From there on, the full-Q run follows the reduced-Q trajectory (which is large-signal: the amplifier
   limits) with time stretched by k: k (t_valid_r - t_rel).
Delays that do not involve the crystal (bias, kick timing, t_rel itself) are not stretched.
"""
from __future__ import annotations

import math

import numpy as np


def kick_estimate_a(t_s, v_across_v, f_hz: float, lm_h: float, cm_f: float) -> float:
    """Motional current peak (A) that a pin-voltage waveform excites: sqrt(Cm/Lm) |sum dV exp(-j w t)|.

    t_s, v_across_v: samples of V(XIN) - V(XOUT) over the kick only (V); f_hz: crystal frequency.
    """
    t = np.asarray(t_s, float)
    dv = np.diff(np.asarray(v_across_v, float))
    tm = 0.5 * (t[1:] + t[:-1])
    phasor = np.sum(dv * np.exp(-2j * math.pi * f_hz * tm))
    return float(abs(phasor) * math.sqrt(cm_f / lm_h))


def predict_full_q_s(t_rel_s: float, t_valid_r_s: float, tau_r_s: float, im_kick_r_a: float,
                     im_rel_r_a: float, k: float) -> float:
    """Full-Q enable-to-valid time (s) from a reduced-Q (factor k) run: parts 1-3 of the module text.

    t_rel_s: end of the kick (pins released, growth starts), measured from EN; t_valid_r_s: reduced-Q EN to
    valid; tau_r_s: small-signal growth time constant at reduced Q; im_kick_r_a, im_rel_r_a: motional current
    peak after the kick and at release (reduced Q).
    """
    if k < 1 or tau_r_s <= 0 or not 0 < im_rel_r_a <= im_kick_r_a * 1.05 or t_valid_r_s <= t_rel_s:
        raise ValueError(f"bad inputs: k={k}, tau={tau_r_s}, Im kick/rel={im_kick_r_a}/{im_rel_r_a}, "
                         f"t_rel={t_rel_s}, t_valid={t_valid_r_s}")
    decay = max(0.0, math.log(im_kick_r_a / im_rel_r_a))
    n_tau = math.log(k) - (1 - 1 / k) * decay
    return t_rel_s + k * tau_r_s * n_tau + k * (t_valid_r_s - t_rel_s)


def rescale(t_rel_s: float, t_valid_r_s: float, tau_r_s: float, im_kick_r_a: float, im_rel_r_a: float,
            k_from: float, k_to: float) -> float:
    """Predict the EN-to-valid time (s) of a run at q_scale k_to from one at k_from (k_to < k_from)."""
    return predict_full_q_s(t_rel_s, t_valid_r_s, tau_r_s, im_kick_r_a, im_rel_r_a, k_from / k_to) \
        if k_to != k_from else t_valid_r_s


def trajectory(t_s, xin_v, xout_v, im_a, t_en_s: float, f_hz: float, valid_pp_v: float,
               kick_window_s: float = 0.12e-6, release_window_s: tuple = (0.3e-6, 2e-6)) -> dict:
    """Kick and growth figures of one start-up run (all times from EN, s; currents A, peak).

    Returns im_kick_a (largest motional peak right after the kick), t_rel_s (envelope minimum in
    release_window: the end of the pin short), im_rel_a, t_valid_s (XIN envelope reaches valid_pp_v after
    t_rel), im_valid_a, im0_en_a (exponential fitted over the first ln 2 of growth after t_rel, extrapolated
    back to EN), tau_fit_s (that fit's time constant).
    """
    from whirlo import measure as m

    period = 1.0 / f_hz
    tc, pp = m.envelope(t_s, im_a, period)
    pk = pp / 2
    k_win = (tc > t_en_s) & (tc < t_en_s + 3 * kick_window_s)
    r_win = (tc > t_en_s + release_window_s[0]) & (tc < t_en_s + release_window_s[1])
    if not k_win.any() or not r_win.any():
        raise ValueError("run too short for the kick and release windows")
    t_rel = float(tc[r_win][np.argmin(pk[r_win])])
    im_rel = float(np.interp(t_rel, tc, pk))
    t_valid = m.envelope_time(t_s, xin_v, period, valid_pp_v, t0=t_rel)
    grow = (tc > t_rel) & (pk > 1.2 * im_rel) & (pk < 2.4 * im_rel)
    if grow.sum() < 3:
        raise ValueError("no exponential growth after release")
    slope, icpt = np.polyfit(tc[grow], np.log(pk[grow]), 1)
    return {"im_kick_a": float(pk[k_win].max()), "t_rel_s": t_rel - t_en_s, "im_rel_a": im_rel,
            "t_valid_s": t_valid - t_en_s, "im_valid_a": float(np.interp(t_valid, tc, pk)),
            "tau_fit_s": float(1 / slope), "im0_en_a": float(np.exp(icpt + slope * t_en_s))}
