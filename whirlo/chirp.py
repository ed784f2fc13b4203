"""Chirp injection into a crystal (Iguchi et al., JSSC 51(2), 2016): how much motional current a frequency sweep
leaves in the motional arm, and the enable-to-valid time it buys. Pure functions, SI units.

Model. The pins are forced rail to rail in antiphase, so the motional arm (Rm, Lm, Cm) sees a square wave of
fundamental amplitude V1 = (4 / pi) VDD (the +/-VDD differential square; the edges' finite slope is ignored).
Near resonance the motional current is i(t) = Re{a(t) exp(j w_s t)} with a slowly varying envelope a:

    da/dt = -(Rm / 2 Lm) a + (V1 / 2 Lm) exp(j phi(t)),    phi(t) = phase of the drive minus w_s t.

For a sweep through w_s at rate r (Hz/s), phi = pi r t^2 near the crossing, and the integral of exp(j pi r t^2)
over the crossing is 1/sqrt(r) in magnitude (a Fresnel integral): the crystal is driven coherently for a window
of ~1/sqrt(r) and keeps

    Im = V1 / (2 Lm) / sqrt(r)      (decay 2 Lm / Rm ~ 5 ms at full Q, negligible over the window).

After the sweep the boosted amplifier grows Im to the valid level with tau = 2 Lm / (|Rn| - Rm).
"""
from __future__ import annotations

import math

import numpy as np


def drive_fundamental_v(vdd_v: float) -> float:
    """Fundamental amplitude (V) across the crystal of the pins forced rail to rail in antiphase: (4/pi) VDD."""
    if vdd_v <= 0:
        raise ValueError(f"supply must be positive, got {vdd_v}")
    return 4 / math.pi * vdd_v


def coherence_window_s(rate_hz_per_s: float) -> float:
    """Time the sweep stays coherent with the crystal around the crossing, 1/sqrt(r), s."""
    if rate_hz_per_s <= 0:
        raise ValueError(f"sweep rate must be positive, got {rate_hz_per_s}")
    return 1 / math.sqrt(rate_hz_per_s)


def injected_current_a(v1_v: float, lm_h: float, rate_hz_per_s: float) -> float:
    """Motional current amplitude (A) left by a sweep through resonance: V1 / (2 Lm) / sqrt(r)."""
    return v1_v / (2 * lm_h) * coherence_window_s(rate_hz_per_s)


def envelope_after_sweep_a(v1_v: float, lm_h: float, rm_ohm: float, fs_hz: float, f_start_hz: float,
                           rate_hz_per_s: float, t_s: float, steps: int = 200000) -> float:
    """Numerical check of injected_current_a: integrate the envelope equation for a linear sweep starting at
    f_start_hz (t = 0) at rate r for t_s and return |a(t_s)| (A)."""
    t = np.linspace(0.0, t_s, steps)
    phi = 2 * math.pi * ((f_start_hz - fs_hz) * t + rate_hz_per_s * t ** 2 / 2)
    decay = rm_ohm / (2 * lm_h)
    # exact integration of da/dt = -d a + g exp(j phi): a(T) = g exp(-d T) * integral exp(d t + j phi) dt
    integrand = np.exp(decay * t + 1j * phi)
    integral = np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(t))
    return float(abs(v1_v / (2 * lm_h) * math.exp(-decay * t_s) * integral))


def t_valid_s(t_end_s: float, t_short_s: float, tau_s: float, im_chirp_a: float, im_valid_a: float,
              t_detect_s: float) -> float:
    """Enable-to-valid time (s): the sweep (t_end), the pin short, growth from the injected current to the valid
    current at tau, and the detector/comparator delay."""
    if not 0 < im_chirp_a < im_valid_a:
        raise ValueError(f"need 0 < injected {im_chirp_a:g} A < valid {im_valid_a:g} A")
    return t_end_s + t_short_s + tau_s * math.log(im_valid_a / im_chirp_a) + t_detect_s


def best_sweep_time_s(tau_s: float, end_over_sweep: float) -> float:
    """Sweep time constant that minimises t_valid when t_end = end_over_sweep * T and Im ~ sqrt(T):
    d/dT [end_over_sweep T - (tau / 2) ln T] = 0  ->  T = tau / (2 end_over_sweep), s."""
    return tau_s / (2 * end_over_sweep)


def instantaneous_frequency(t_s, v, level_v: float, t0=None, t1=None):
    """(times s, frequencies Hz) of a toggling waveform from its rising crossings of level_v: one value per
    period, placed at the period's middle. Raises ValueError with fewer than 3 crossings."""
    from whirlo import measure as m

    tc = m.crossings(t_s, v, level_v, rising=True, t0=t0, t1=t1)
    if len(tc) < 3:
        raise ValueError(f"only {len(tc)} rising crossings of {level_v:g} V: the pin is not toggling")
    return 0.5 * (tc[1:] + tc[:-1]), 1.0 / np.diff(tc)


def sweep_figures(tm_s, f_hz, fs_hz: float, fit_span_s: float = 2e-6) -> dict:
    """Figures of a frequency sweep (tm_s, f_hz from instantaneous_frequency): f_min_hz, f_max_hz,
    t_cross_s (first time f passes fs_hz), rate_hz_per_s (least-squares slope of f over fit_span_s centred
    on the crossing). Raises ValueError if the sweep never passes fs_hz (the range misses the crystal)."""
    tm, f = np.asarray(tm_s, float), np.asarray(f_hz, float)
    above = f >= fs_hz
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if not len(idx):
        raise ValueError(f"sweep {f.min() / 1e6:.3f}..{f.max() / 1e6:.3f} MHz never passes {fs_hz / 1e6:.4f} MHz")
    i = int(idx[0])
    t_x = tm[i] + (fs_hz - f[i]) * (tm[i + 1] - tm[i]) / (f[i + 1] - f[i])
    win = np.abs(tm - t_x) <= fit_span_s / 2
    rate = float(np.polyfit(tm[win], f[win], 1)[0]) if win.sum() >= 3 else float("nan")
    return {"f_min_hz": float(f.min()), "f_max_hz": float(f.max()), "t_cross_s": float(t_x),
            "rate_hz_per_s": abs(rate)}
