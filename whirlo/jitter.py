"""Period jitter from small-signal noise: pure functions (numpy arrays in, numbers out; no simulator).

Conventions: spectra are one-sided, S in V^2/Hz over frequency f in Hz (ngspice's onoise_spectrum is the
square root, V/rtHz). T is the clock period in s.

Why a weighted integral: period jitter is the spread of t(k+1) - t(k). Additive noise n(t) at a node that
crosses its threshold with slope s moves each edge by n/s, so a period changes by (n(t + T) - n(t)) / s,
whose variance is  sigma_T^2 = integral S(f) |1 - exp(-j 2 pi f T)|^2 df / s^2  with the weight
w(f) = 4 sin^2(pi f T). w ~ (2 pi f T)^2 for f << 1/T: slow noise (flicker, the crystal-filtered close-in
phase noise within f/2Q ~ 30 Hz, bias drift) moves both edges alike and cancels; above ~1/(10 T) it counts
with an average weight of 2, which gives the usual sigma_T ~ sqrt(2) v_n,rms / s for wideband noise.

trnoise (ngspice): `trnoise(NA NT 0 0)` draws independent Gaussian samples of rms NA every NT seconds and
interpolates linearly between them; its one-sided density well below 1/NT is S = 2 NA^2 NT (the kernel's
area is NT), falling as sinc^4(f NT) above.
"""
from __future__ import annotations

import math

import numpy as np


def period_weight(f_hz, period_s: float) -> np.ndarray:
    """Weight |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T) of additive noise in period jitter (no unit)."""
    return 4.0 * np.sin(np.pi * np.asarray(f_hz, float) * period_s) ** 2


def weighted_power(f_hz, s_v2hz, period_s: float) -> float:
    """Integral of S(f) w(f) df (V^2): the noise power that period jitter sees (trapezoid on the given grid)."""
    f = np.asarray(f_hz, float)
    return float(np.trapezoid(np.asarray(s_v2hz, float) * period_weight(f, period_s), f))


def equivalent_white(f_hz, s_out, s_in, period_s: float) -> float:
    """One-sided white density (V^2/Hz) at the input that gives the same weighted output power as the real
    input-referred spectrum: integral S_out w / integral |H|^2 w, with |H|^2 = S_out / S_in."""
    s_out = np.asarray(s_out, float)
    h2 = s_out / np.asarray(s_in, float)
    return weighted_power(f_hz, s_out, period_s) / weighted_power(f_hz, h2, period_s)


def trnoise_rms(s_v2hz: float, dt_s: float) -> float:
    """trnoise NA (V rms) for one-sided white density s_v2hz (V^2/Hz) at sample step dt_s: sqrt(S / 2 dt)."""
    if s_v2hz < 0 or dt_s <= 0:
        raise ValueError(f"need S >= 0 and dt > 0, got {s_v2hz}, {dt_s}")
    return math.sqrt(s_v2hz / (2.0 * dt_s))


def trnoise_density(na_v: float, dt_s: float) -> float:
    """One-sided density (V^2/Hz) of trnoise(NA, dt) well below 1/dt: 2 NA^2 dt."""
    return 2.0 * na_v ** 2 * dt_s


def single_pole(f_hz, s0_v2hz: float, fp_hz: float) -> np.ndarray:
    """S0 / (1 + (f/fp)^2): white noise through one RC pole at fp (V^2/Hz)."""
    return s0_v2hz / (1.0 + (np.asarray(f_hz, float) / fp_hz) ** 2)


def fit_single_pole(f_hz, s_v2hz, period_s: float, f_lo: float, f_hi: float) -> tuple[float, float]:
    """(S0 V^2/Hz, fp Hz) of a one-pole spectrum for the XOUT noise: fp from a log least-squares fit of the
    shape over f_lo..f_hi, then S0 scaled so the weighted power (the jitter) equals the real spectrum's."""
    f = np.asarray(f_hz, float)
    s = np.asarray(s_v2hz, float)
    m = (f >= f_lo) & (f <= f_hi)
    best = None
    for fp in np.geomspace(f_lo / 100, f_hi, 400):
        shape = np.log(single_pole(f[m], 1.0, fp))
        off = np.mean(np.log(s[m]) - shape)          # best S0 for this fp in log terms
        err = float(np.sum((np.log(s[m]) - shape - off) ** 2))
        if best is None or err < best[0]:
            best = (err, fp)
    fp = best[1]
    s0 = weighted_power(f, s, period_s) / weighted_power(f, single_pole(f, 1.0, fp), period_s)
    return s0, fp


def psd(t_s, y_v, dt_s: float, nseg: int = 8) -> tuple[np.ndarray, np.ndarray]:
    """One-sided PSD (Hz, V^2/Hz) of a waveform on ngspice's uneven time grid: linear resampling at dt_s,
    mean removed, Welch average of nseg Hann-windowed half-overlapping segments."""
    t = np.asarray(t_s, float)
    tu = np.arange(t[0], t[-1], dt_s)
    yu = np.interp(tu, t, np.asarray(y_v, float))
    n = (2 * len(yu) // (nseg + 1)) // 2 * 2       # nseg segments of n with n/2 overlap
    if n < 16:
        raise ValueError(f"waveform too short for {nseg} segments: {len(yu)} samples")
    win = np.hanning(n)
    scale = 2.0 * dt_s / np.sum(win ** 2)            # one-sided density
    acc = np.zeros(n // 2 + 1)
    starts = range(0, len(yu) - n + 1, n // 2)
    for k in starts:
        seg = yu[k:k + n] - np.mean(yu[k:k + n])
        acc += np.abs(np.fft.rfft(seg * win)) ** 2 * scale
    out = acc / len(starts)
    out[0] /= 2.0                                     # DC bin is not doubled
    return np.fft.rfftfreq(n, dt_s), out


def quadrature_sub(total: float, floor: float) -> float:
    """sqrt(total^2 - floor^2), 0 when the floor is larger (numerical jitter removed from a measured one)."""
    return math.sqrt(max(total ** 2 - floor ** 2, 0.0))


def jitter_from_psd(f_hz, s_v2hz, period_s: float, slope_v_s: float) -> float:
    """Period jitter (s rms) of additive noise S at a node crossing with slope_v_s (V/s)."""
    return math.sqrt(weighted_power(f_hz, s_v2hz, period_s)) / abs(slope_v_s)


def jitter_analytic(vn_rms_v: float, slope_v_s: float) -> float:
    """sigma_T ~ sqrt(2) v_n,rms / slope (s): two edges with independent noise (wideband limit)."""
    return math.sqrt(2.0) * vn_rms_v / abs(slope_v_s)
