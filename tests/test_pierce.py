"""Pierce and envelope equations against hand-computed cases."""
import math

import numpy as np
import pytest

from whirlo import envelope as env
from whirlo import pierce as pz

F = 16e6
W = 2 * math.pi * F


def test_gm_crit_reduces_to_application_note_form():
    # C1 = C2 = 2 CL', C3 = C0: gm_crit = 4 Rm w^2 (C0 + CL')^2 (REFERENCE.md 2).
    rm, c0, clp = 70.0, 0.87e-12, 9e-12
    expected = 4 * rm * W**2 * (c0 + clp) ** 2
    assert pz.gm_crit(rm, F, 2 * clp, 2 * clp, c0) == pytest.approx(expected, rel=1e-12)


def test_gm_crit_by_hand():
    # C1 = 18 pF, C2 = 18 pF, C3 = 1.87 pF, Rm = 70: B = 324 + 1.87*36 = 391.32 pF^2.
    b = 391.32e-24
    hand = 70 * W**2 * b**2 / 324e-24
    assert pz.gm_crit(70, F, 18e-12, 18e-12, 1.87e-12) == pytest.approx(hand, rel=1e-9)
    assert 0.33e-3 < hand < 0.34e-3


def test_rn_peak_matches_closed_form():
    c1, c2, c3 = 18e-12, 9.5e-12, 1.87e-12
    gm = np.logspace(-4, -1, 20001)
    rn = -pz.re_zc(gm, F, c1, c2, c3)
    assert rn.max() == pytest.approx(pz.rn_max(F, c1, c2, c3), rel=1e-6)
    assert gm[rn.argmax()] == pytest.approx(pz.gm_opt(F, c1, c2, c3), rel=1e-3)
    # 1 / (2 w C3 (1 + C3/Cs)), Cs = 6.2182 pF: 1/(2*1.00531e8*1.87e-12*1.30073) = 2044.6 ohm
    assert pz.rn_max(F, c1, c2, c3) == pytest.approx(2044.6, rel=1e-3)


def test_tau_and_no_startup():
    assert pz.tau_growth(55.597e-3, 2000.0, 20.5) == pytest.approx(2 * 55.597e-3 / 1979.5)
    with pytest.raises(ValueError, match="no start-up"):
        pz.tau_growth(55.597e-3, 60.0, 70.0)


def test_pulling_matches_abracon():
    # Abracon: 7.55 ppm/pF for C1m 1.78 fF, C0 0.87 pF, CL 10 pF.
    assert pz.pulling_ppm_per_pf(1.78e-15, 0.87e-12, 10e-12) == pytest.approx(7.53, abs=0.03)
    assert pz.load_offset_ppm(1.78e-15, 0.87e-12, 10e-12) == pytest.approx(81.88, abs=0.01)


def test_drive_level_by_hand():
    # Im = w * 18 pF * 0.4 V = 0.7238 mA; P = 70 * Im^2 / 2 = 18.34 uW
    assert pz.drive_level_w(70, F, 18e-12, 0.4) == pytest.approx(18.34e-6, rel=1e-3)


def test_envelope_scaling_to_full_q():
    lm, cm, rn, rm, k = 55.597e-3, 1.78e-15, 2000.0, 20.5, 100.0
    im1 = 0.3e-3
    tau_full = pz.tau_growth(lm, rn, rm)
    im0_full = env.kick_current_a(1.2, lm, cm)
    t_full = env.growth_time_s(tau_full, im0_full, im1)
    tau_red = pz.tau_growth(lm / k, rn, rm)
    im0_red = env.kick_current_a(1.2, lm / k, cm * k)
    assert im0_red == pytest.approx(k * im0_full)
    assert env.full_q_growth_s(tau_red, im0_red, im1, k) == pytest.approx(t_full, rel=1e-12)
    with pytest.raises(ValueError):
        env.growth_time_s(tau_full, 1e-3, 1e-4)


def test_envelope_saturates():
    a = env.envelope_a(np.array([0.0, 1e-3, 1.0]), 50e-6, 1e-7, 1e-3)
    assert a[0] == pytest.approx(1e-7)
    assert a[-1] == pytest.approx(1e-3)
