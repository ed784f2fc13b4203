"""Period jitter from small-signal noise: pure functions (numpy arrays in, numbers out; no simulator).

Conventions: spectra are one-sided, S in V^2/Hz over frequency f in Hz (ngspice's onoise_spectrum is the
square root, V/rtHz). T is the clock period in s.

Why a weighted integral: period jitter is the spread of t(k+1) - t(k). Additive noise n(t) at a node that
crosses its threshold with slope s moves each edge by n/s, so a period changes by (n(t + T) - n(t)) / s,
whose variance is  sigma_T^2 = integral S(f) |1 - exp(-j 2 pi f T)|^2 df / s^2  with the weight
w(f) = 4 sin^2(pi f T). w ~ (2 pi f T)^2 for f << 1/T: slow noise (flicker, the crystal-filtered close-in
phase noise within f/2Q ~ 30 Hz, bias drift) moves both edges alike and cancels; above ~1/(10 T) it counts
with an average weight of 2, which gives the usual sigma_T ~ sqrt(2) v_n,rms / s for wideband noise.

Noise waveforms: ngspice's trnoise is not reproducible (ngspice 45 fills its Wallace Gaussian pools from
getpid() at start-up; `setseed`, `set rndseed` and `.options seed` do not refill them: measured, two runs with
the same seed differ). The benches therefore draw the samples here with numpy's seeded generator and feed them
as a PWL source: samples every dt, linear interpolation between them (as trnoise), so a white density S needs
samples of variance S / (2 dt); their spectrum falls as sinc^4(f dt) above.
"""
from __future__ import annotations

import math

import numpy as np
from scipy import stats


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


def held_above_minimum(f_hz, s_v2hz, f_from_hz: float) -> np.ndarray:
    """Spectrum (V^2/Hz) kept as is up to its minimum above f_from_hz and held at that minimum beyond.

    Used on the squarer's input-referred noise: above the first stage's small-signal bandwidth .noise
    refers the second stage's noise through a falling gain, which rises without bound; at a crossing the
    first stage is driven through its trip point, and beyond its bandwidth the noise that reaches the
    decision is its own channel noise, i.e. the in-band floor."""
    f, s = np.asarray(f_hz, float), np.asarray(s_v2hz, float)
    above = np.flatnonzero(f >= f_from_hz)
    if above.size == 0:
        raise ValueError(f"no frequency at or above {f_from_hz:g} Hz")
    k = above[np.argmin(s[above])]
    out = s.copy()
    out[k:] = s[k]
    return out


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


def synthesize(f_hz, s_v2hz, dt_s: float, n: int, seed: int) -> np.ndarray:
    """n Gaussian samples (V) every dt_s whose one-sided density is S(f) (V^2/Hz, interpolated on f_hz; held
    at its end values outside): white noise of the seeded generator shaped by sqrt(S) in the frequency
    domain (circular), mean removed. Same arguments give the same samples on every machine."""
    if dt_s <= 0 or n < 16:
        raise ValueError(f"need dt > 0 and n >= 16, got {dt_s}, {n}")
    s = np.asarray(s_v2hz, float)
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise ValueError("noise density must be finite and >= 0")
    white = np.fft.rfft(np.random.default_rng(seed).standard_normal(n))
    fk = np.fft.rfftfreq(n, dt_s)
    gain = np.sqrt(np.interp(fk, np.asarray(f_hz, float), s) / (2.0 * dt_s))
    gain[0] = 0.0                                   # no DC: a fixed offset is not noise
    return np.fft.irfft(white * gain, n)


def white_density(samples_v, dt_s: float) -> float:
    """One-sided density (V^2/Hz) of i.i.d. samples every dt_s, linearly interpolated: 2 var dt."""
    return 2.0 * float(np.var(samples_v)) * dt_s


def pwl_body(samples_v, dt_s: float, per_line: int = 6, first: int = 0) -> str:
    """SPICE continuation lines '+ t v t v ...' of a PWL through the samples at (first + k) dt_s (s, V)."""
    v = np.asarray(samples_v, float)
    t = (first + np.arange(v.size)) * dt_s
    pairs = [f"{a:.9e} {b:.6e}" for a, b in zip(t, v)]
    return "\n".join("+ " + " ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line))


def pwl_segments(samples_v, seg: int) -> list[tuple[int, np.ndarray]]:
    """Split a PWL through samples (every dt) into pieces that sum to it: (index of the first point, values).

    Why: ngspice's PWL source looks its time up by a linear scan of its points at every load, so one source of
    n points costs ~n^2 (measured on a bare resistor: 4k / 16k / 64k points 0.19 / 1.65 / 18.7 s); pieces of
    seg points in series cost ~n (64k points as 16 pieces of 4k: 2.9 s). Piece j carries the samples
    [j seg, (j + 1) seg) and is 0 at the sample before and the one after (and, held, outside): the sum of
    the pieces' linear interpolations is the original's (the hat functions of each sample are kept whole)."""
    v = np.asarray(samples_v, float)
    if seg < 1:
        raise ValueError(f"segment length must be >= 1, got {seg}")
    out = []
    for s0 in range(0, v.size, seg):
        lo, hi = max(s0 - 1, 0), min(s0 + seg, v.size - 1)
        piece = v[lo:hi + 1].copy()
        piece[: s0 - lo] = 0.0                       # the sample before the piece
        if hi == s0 + seg:
            piece[-1] = 0.0                          # the sample after it
        out.append((lo, piece))
    return out


def pwl_sources(samples_v, dt_s: float, name: str, plus: str, minus: str, seg: int) -> str:
    """SPICE lines of voltage sources in series from node plus to node minus whose sum is the PWL through the
    samples every dt_s (pwl_segments); internal nodes <name>_1, <name>_2 ..."""
    pieces = pwl_segments(samples_v, seg)
    nodes = [plus] + [f"{name}_{j}" for j in range(1, len(pieces))] + [minus]
    lines = []
    for j, (first, piece) in enumerate(pieces):
        lines.append(f"{name}{j} {nodes[j]} {nodes[j + 1]} dc 0 pwl(")
        lines.append(pwl_body(piece, dt_s, first=first))
        lines.append("+ )")
    return "\n".join(lines)


def effective_count(x) -> float:
    """Effective number of independent samples for a variance estimate of a Gaussian sequence:
    n / (1 + 2 sum rho_k^2) over lags 1..3 (period jitter of white edge noise has rho_1 = -0.5 -> n / 1.5)."""
    x = np.asarray(x, float) - np.mean(x)
    if x.size < 8:
        raise ValueError(f"need >= 8 samples, got {x.size}")
    var = float(np.mean(x * x))
    rho = [float(np.mean(x[k:] * x[:-k])) / var for k in (1, 2, 3)]
    return x.size / (1.0 + 2.0 * sum(r * r for r in rho))


def rms_interval(x, level: float = 0.95) -> tuple[float, float]:
    """Two-sided confidence interval (same unit as x) of the standard deviation of x: chi-square with the
    effective count of effective_count(x) degrees of freedom."""
    x = np.asarray(x, float)
    dof = effective_count(x) - 1.0
    sd = float(np.std(x, ddof=1))
    lo_q, hi_q = stats.chi2.ppf([(1 + level) / 2, (1 - level) / 2], dof)
    return sd * float(np.sqrt(dof / lo_q)), sd * float(np.sqrt(dof / hi_q))
