"""Pure measurements of the mismatch benches (no simulator here): the detector law inverted, the DC
balance points of the loop and the valid comparator, and the anchoring of a seed to the nominal
closed-loop run.

Units: V for swings (peak-peak at XIN) and DET shifts, A for currents, % for duty.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.interpolate import PchipInterpolator


def shift_law(pp_v, det_v) -> PchipInterpolator:
    """Inverse detector law from a tb_detector amplitude sweep: XIN swing (V pp) as a function of the DET
    shift DET(0) - DET(A) (V). pp_v starts at 0; the shift must rise strictly with the swing (a detector
    that does not fall with amplitude cannot be inverted: ValueError)."""
    pp = np.asarray(pp_v, dtype=float)
    det = np.asarray(det_v, dtype=float)
    shift = det[0] - det
    if pp[0] != 0 or np.any(np.diff(shift) <= 0):
        raise ValueError(f"detector law not invertible: shifts {np.round(shift * 1e3, 3)} mV do not rise "
                         f"strictly from a zero-swing first step")
    return PchipInterpolator(shift, pp, extrapolate=False)


def swing_for_shift(law: PchipInterpolator, shift_v: float) -> float:
    """XIN swing (V pp) at which the detector output has fallen by shift_v (V). 0 for shift_v <= 0: the
    block balances (or VALID asserts) with no swing at all. NaN beyond the measured sweep (the setpoint is
    not where the detector was characterised: the row fails, it is not guessed)."""
    if shift_v <= 0:
        return 0.0
    value = float(law(shift_v))
    return value if math.isfinite(value) else math.nan


def first_rise(x, y, level: float) -> float:
    """Sweep value midway between the last point with y <= level and the first with y > level, for a sweep
    x in its run order (the comparator's assert point when DET falls); NaN if y never rises past level."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = np.nonzero(y > level)[0]
    if above.size == 0 or above[0] == 0:
        return math.nan                      # never trips, or already tripped at the sweep's start
    i = int(above[0])
    return float((x[i - 1] + x[i]) / 2)


def value_at(x, y, x0: float) -> float:
    """y at the first sweep point at or past x0 in run order (x falling): e.g. a supply current once VALID
    is high."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    idx = np.nonzero(x <= x0)[0]
    return float(y[idx[0]]) if idx.size else math.nan


def anchored(nominal_closed_loop: float, seed_value: float, nominal_value: float) -> float:
    """The closed-loop nominal figure moved by what mismatch changes in the static measurement:
    nominal_closed_loop + (seed_value - nominal_value)."""
    return nominal_closed_loop + (seed_value - nominal_value)
