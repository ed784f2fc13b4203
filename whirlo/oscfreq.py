"""Oscillation frequency of a crystal against a measured circuit impedance (pure functions on arrays).

The motional arm Rm, Lm, Cm sees the circuit impedance Zc(f) (amplifier, loads, C0 and pads, from an AC
bench). Steady oscillation sits where the loop's reactance vanishes:
    Im Zc(f) + 2 pi f Lm - 1 / (2 pi f Cm) = 0,
and it grows where Re Zc(f) + Rm < 0. This gives the trimmed frequency with the full-Q crystal from a
millisecond-free small-signal run (the large-signal shift is a second-order pulling term).
"""
from __future__ import annotations

import math

import numpy as np


def loop_reactance(f_hz: np.ndarray, zc_ohm: np.ndarray, lm_h: float, cm_f: float) -> np.ndarray:
    """Total series reactance around the loop, ohm: Im Zc + w Lm - 1 / (w Cm)."""
    w = 2 * math.pi * np.asarray(f_hz, dtype=float)
    return np.imag(zc_ohm) + w * lm_h - 1.0 / (w * cm_f)


def oscillation_freq_hz(f_hz: np.ndarray, zc_ohm: np.ndarray, lm_h: float, cm_f: float) -> float:
    """Frequency where the loop reactance crosses zero (linear interpolation of Zc between AC points).

    The AC sweep must bracket the crossing; raises ValueError if it does not (a bench swept too narrowly).
    Zc is interpolated (it is smooth) and the crystal's steep reactance evaluated exactly, by bisection.
    """
    f = np.asarray(f_hz, dtype=float)
    z = np.asarray(zc_ohm, dtype=complex)
    x_of = lambda fr: np.interp(fr, f, z.imag) + 2 * math.pi * fr * lm_h - 1 / (2 * math.pi * fr * cm_f)  # noqa: E731
    lo, hi = f[0], f[-1]
    if x_of(lo) > 0 or x_of(hi) < 0:
        raise ValueError(f"loop reactance does not cross zero between {lo:g} and {hi:g} Hz")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if x_of(mid) > 0:
            hi = mid
        else:
            lo = mid
        if hi - lo < 1e-6:
            break
    return 0.5 * (lo + hi)


def ppm(f_hz: float, f_ref_hz: float) -> float:
    """Frequency error in ppm."""
    return (f_hz / f_ref_hz - 1) * 1e6


def nonmonotonic_steps(values: np.ndarray, increasing: bool) -> int:
    """Count the steps of a code sweep that go the wrong way (or do not move at all)."""
    d = np.diff(np.asarray(values, dtype=float))
    return int(np.sum(d <= 0) if increasing else np.sum(d >= 0))
