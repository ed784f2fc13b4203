"""Pure measurements on sampled waveforms (numpy arrays of time in s and a signal in V or A).

No simulator, no files: each function takes arrays and returns numbers, and raises ValueError when the
waveform does not hold what is asked (too few crossings, empty window), never returns a silent NaN.
Non-uniform time steps (ngspice) are handled by interpolation, not by assuming a fixed step.
"""
from __future__ import annotations

import numpy as np


def _window(t: np.ndarray, y: np.ndarray, t0: float | None, t1: float | None):
    """Return (t, y) restricted to t0 <= t <= t1; raise ValueError if fewer than 2 points remain."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape:
        raise ValueError(f"time and signal lengths differ: {t.shape} vs {y.shape}")
    mask = np.ones(t.shape, bool)
    if t0 is not None:
        mask &= t >= t0
    if t1 is not None:
        mask &= t <= t1
    if mask.sum() < 2:
        raise ValueError(f"window {t0}..{t1} s holds fewer than 2 samples")
    return t[mask], y[mask]


def crossings(t, y, level: float, rising: bool = True, t0=None, t1=None) -> np.ndarray:
    """Times (s) where y crosses `level` (rising or falling), linearly interpolated."""
    t, y = _window(t, y, t0, t1)
    d = y - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _mid(y: np.ndarray) -> float:
    """Mid level between min and max (V): crossing level for frequency and duty."""
    return 0.5 * (float(np.max(y)) + float(np.min(y)))


def periods(t, y, t0=None, t1=None, level: float | None = None) -> np.ndarray:
    """Successive periods (s) from rising crossings of `level` (default: window mid level)."""
    tw, yw = _window(t, y, t0, t1)
    lev = _mid(yw) if level is None else level
    tc = crossings(tw, yw, lev, rising=True)
    if len(tc) < 3:
        raise ValueError(f"need >= 3 rising crossings of {lev:.4g} for periods, found {len(tc)}")
    return np.diff(tc)


def frequency(t, y, t0=None, t1=None, level: float | None = None) -> float:
    """Mean frequency (Hz) over the window: (n crossings - 1) / (last - first)."""
    per = periods(t, y, t0, t1, level)
    return len(per) / float(np.sum(per))


def period_jitter(t, y, t0=None, t1=None, level: float | None = None) -> float:
    """RMS period jitter (s): standard deviation of the successive periods."""
    return float(np.std(periods(t, y, t0, t1, level)))


def peak_to_peak(t, y, t0=None, t1=None) -> float:
    """Peak-to-peak swing (V) over the window."""
    _, yw = _window(t, y, t0, t1)
    return float(np.max(yw) - np.min(yw))


def rms(t, y, t0=None, t1=None, ac: bool = False) -> float:
    """Time-weighted RMS (trapezoid) over the window; ac=True removes the mean first."""
    tw, yw = _window(t, y, t0, t1)
    span = tw[-1] - tw[0]
    mean = np.trapezoid(yw, tw) / span if ac else 0.0
    return float(np.sqrt(np.trapezoid((yw - mean) ** 2, tw) / span))


def mean(t, y, t0=None, t1=None) -> float:
    """Time-weighted mean over the window (e.g. supply current in A)."""
    tw, yw = _window(t, y, t0, t1)
    return float(np.trapezoid(yw, tw) / (tw[-1] - tw[0]))


def duty_cycle(t, y, t0=None, t1=None, level: float | None = None) -> float:
    """Fraction of time above `level` (default mid level), over whole periods (0..1)."""
    tw, yw = _window(t, y, t0, t1)
    lev = _mid(yw) if level is None else level
    up = crossings(tw, yw, lev, rising=True)
    down = crossings(tw, yw, lev, rising=False)
    if len(up) < 2:
        raise ValueError("need >= 2 rising crossings for a duty cycle")
    high = 0.0
    for a, b in zip(up[:-1], up[1:]):
        falls = down[(down > a) & (down < b)]
        if len(falls) != 1:
            raise ValueError(f"period at {a:.4g} s has {len(falls)} falling crossings")
        high += falls[0] - a
    return float(high / (up[-1] - up[0]))


def envelope(t, y, period_s: float, t0=None, t1=None):
    """Peak-to-peak envelope per period window: returns (window centre times s, p-p values)."""
    tw, yw = _window(t, y, t0, t1)
    edges = np.arange(tw[0], tw[-1] - period_s, period_s)
    if len(edges) < 2:
        raise ValueError("window shorter than two periods")
    idx = np.searchsorted(tw, edges)
    centres, pp = [], []
    for a, b, e in zip(idx[:-1], idx[1:], edges[:-1]):
        seg = yw[a:b + 1]
        if len(seg) >= 2:
            centres.append(e + 0.5 * period_s)
            pp.append(float(np.max(seg) - np.min(seg)))
    return np.array(centres), np.array(pp)


def growth_tau(t, y, period_s: float, t0=None, t1=None) -> float:
    """Time constant tau (s) of exponential envelope growth, A ~ exp(t/tau), least-squares on ln(A).

    Negative for a decaying envelope. The window must cover only the exponential part (before limiting).
    """
    tc, pp = envelope(t, y, period_s, t0, t1)
    good = pp > 0
    if good.sum() < 3:
        raise ValueError("need >= 3 non-zero envelope points for a growth fit")
    slope, _ = np.polyfit(tc[good], np.log(pp[good]), 1)
    if slope == 0:
        raise ValueError("flat envelope: no growth time constant")
    return float(1.0 / slope)


def threshold_time(t, y, level: float, rising: bool = True, t0=None, t1=None) -> float:
    """First time (s) y crosses `level` in the given direction; ValueError if never."""
    tc = crossings(t, y, level, rising, t0, t1)
    if len(tc) == 0:
        raise ValueError(f"signal never crosses {level:.4g} ({'rising' if rising else 'falling'})")
    return float(tc[0])


def envelope_time(t, y, period_s: float, level_pp: float, t0=None, t1=None) -> float:
    """First time (s) the per-period peak-to-peak envelope reaches `level_pp` (interpolated)."""
    tc, pp = envelope(t, y, period_s, t0, t1)
    return threshold_time(tc, pp, level_pp, rising=True)


def energy(t, i, v, t0=None, t1=None) -> float:
    """Energy (J) = integral of v*i dt over the window (i in A, v in V, same sampling)."""
    tw, iw = _window(t, i, t0, t1)
    _, vw = _window(t, v, t0, t1)
    return float(np.trapezoid(iw * vw, tw))


def fundamental(t, y, f_hz: float, t0=None, t1=None) -> complex:
    """Complex amplitude (phasor, units of y) of y's component at f_hz over the window, which must hold a
    whole number of periods (within 1 %): y ~ Re(A exp(j 2 pi f t)). Non-uniform steps are integrated by
    the trapezoid rule."""
    tw, yw = _window(t, y, t0, t1)
    span = tw[-1] - tw[0]
    cycles = span * f_hz
    if cycles < 1 or abs(cycles - round(cycles)) > 0.01:
        raise ValueError(f"window of {span:.4g} s holds {cycles:.3f} periods of {f_hz:g} Hz, not a whole number")
    return complex(2 * np.trapezoid(yw * np.exp(-2j * np.pi * f_hz * tw), tw) / span)
