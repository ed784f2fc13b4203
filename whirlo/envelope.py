"""Start-up envelope model of the Pierce oscillator, and its scaling from a reduced-Q run to the full crystal.

The motional current grows as Im(t) = Im0 exp(t / tau), tau = 2 Lm / (|Rn| - Rm) (REFERENCE.md 2), from the
kick that the enable step gives the motional arm, until the regulated swing. SI units throughout.
"""
from __future__ import annotations

import math


def kick_current_a(step_v: float, lm_h: float, cm_f: float) -> float:
    """Motional current amplitude a fast voltage step excites in a series RLC: dV sqrt(Cm / Lm), A."""
    return step_v * math.sqrt(cm_f / lm_h)


def motional_current_a(f_hz: float, c1_f: float, v_xin_pk_v: float) -> float:
    """Motional current that sustains a XIN peak swing: Im = w C1 V_xin,peak, A (crystal current into C1)."""
    return 2 * math.pi * f_hz * c1_f * v_xin_pk_v


def growth_time_s(tau_s: float, im0_a: float, im1_a: float) -> float:
    """Time to grow from Im0 to Im1 at time constant tau: tau ln(Im1 / Im0), s."""
    if im0_a <= 0 or im1_a <= im0_a:
        raise ValueError(f"growth needs 0 < Im0 < Im1, got {im0_a:g} and {im1_a:g}")
    return tau_s * math.log(im1_a / im0_a)


def full_q_growth_s(tau_reduced_s: float, im0_reduced_a: float, im1_a: float, q_scale: float) -> float:
    """Predict the full-Q growth time from a reduced-Q run (Lm / k, Cm * k, same Rm, C0, loads).

    tau scales by k (tau = 2 Lm / (|Rn| - Rm), |Rn| unchanged); the kick dV sqrt(Cm / Lm) falls by k, so
    t_full = k tau_r ln(Im1 k / Im0_r). Im1 (the valid or final swing's motional current) is set by the loads
    and does not change.
    """
    if q_scale < 1:
        raise ValueError(f"q_scale must be >= 1, got {q_scale}")
    return growth_time_s(q_scale * tau_reduced_s, im0_reduced_a / q_scale, im1_a)


def envelope_a(t_s, tau_s: float, im0_a: float, im_final_a: float):
    """Motional current envelope with hard saturation at the regulated level, A (t scalar or array, s)."""
    import numpy as np

    t = np.asarray(t_s, dtype=float)
    t_sat = growth_time_s(tau_s, im0_a, im_final_a)      # clip before exp() so it cannot overflow
    return np.minimum(im0_a * np.exp(np.clip(t, 0.0, t_sat) / tau_s), im_final_a)
