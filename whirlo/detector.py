"""RMS-detector laws and the reading of the detector bench (pure functions, no simulator here).

The sensing detector is a diode-connected weak-inversion nfet fed a fixed mean current; an AC gate
signal of peak A lowers its DC gate voltage by n*UT*ln(I0(A/(n*UT))) (modified Bessel I0). For
A << n*UT this is A^2/(4*n*UT) = (q/(2nkT))*A_rms^2 (thesis eq. 3.15); for large A it tends to A.
In our cell the sensing diode's source sits on tap VS, so the *regulation* point is where the
filtered sensing output DET equals the no-signal replica REF (see netlist/rms_det.spice).
"""
from __future__ import annotations

import numpy as np
from scipy.special import i0e

K_B = 1.380649e-23      # J/K
Q_E = 1.602176634e-19   # C


def thermal_voltage(temp_c: float) -> float:
    """Return UT = kT/q in V at `temp_c` (deg C)."""
    return K_B * (temp_c + 273.15) / Q_E


def bessel_shift(amp_v, n: float, temp_c: float):
    """DC shift (V, positive) of a weak-inversion diode at fixed mean current for a sine of peak `amp_v` (V).

    n*UT*ln(I0(x)), x = A/(n*UT), computed as n*UT*(x + ln(i0e(x))) so large x does not overflow.
    """
    nut = n * thermal_voltage(temp_c)
    x = np.asarray(amp_v, dtype=float) / nut
    return nut * (x + np.log(i0e(x)))


def square_law_shift(amp_v, n: float, temp_c: float):
    """Small-signal limit of bessel_shift: (q/(2nkT)) * A_rms^2 = A^2/(4 n UT) (V)."""
    return np.asarray(amp_v, dtype=float) ** 2 / (4.0 * n * thermal_voltage(temp_c))


def ideal_rms(amp_v):
    """RMS (V) of a sine of peak `amp_v` (V)."""
    return np.asarray(amp_v, dtype=float) / np.sqrt(2.0)


def fit_n(amp_g_v, shift_v, temp_c: float) -> float:
    """Least-squares slope factor n of the Bessel law for gate amplitudes `amp_g_v` (peak, V), shifts (V)."""
    from scipy.optimize import minimize_scalar

    a = np.asarray(amp_g_v, dtype=float)
    s = np.asarray(shift_v, dtype=float)

    def cost(n: float) -> float:
        return float(np.sum((bessel_shift(a, n, temp_c) - s) ** 2))

    return float(minimize_scalar(cost, bounds=(1.0, 2.5), method="bounded").x)


# XIN peak amplitude of each step of bench/tb_detector.spice (its PWL source), V
TB_AMPS_V = np.array([0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45])


def tb_curves(values: dict[str, float]) -> dict[str, np.ndarray]:
    """Arrays det, ref, refv (V) and gate amplitude ag (V peak) per step from tb_detector's RESULT values."""
    get = lambda key: np.array([values[f"{key}_{k}"] for k in range(len(TB_AMPS_V))])  # noqa: E731
    return {"det": get("det"), "ref": get("ref"), "refv": get("refv"), "ag": get("gpp") / 2}


def crossing(x, y) -> float:
    """Return the x (linear interpolation) where y first changes sign; NaN if it never does."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    idx = np.nonzero(np.sign(y[1:]) != np.sign(y[:-1]))[0]
    if idx.size == 0:
        return float("nan")
    i = idx[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def regulated_vpp(amp_v, det_v, ref_v) -> float:
    """XIN peak-peak (V) at which DET falls to REF: the amplitude the replica-referenced loop holds."""
    return 2.0 * crossing(amp_v, np.asarray(det_v) - np.asarray(ref_v))


def valid_vpp(amp_v, det_v, refv_v) -> float:
    """XIN peak-peak (V) at which DET falls to REFV: the clock-valid threshold amplitude."""
    return 2.0 * crossing(amp_v, np.asarray(det_v) - np.asarray(refv_v))
