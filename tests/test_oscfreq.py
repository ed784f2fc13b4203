"""Oscillation frequency from Zc on synthetic impedances with known answers."""
import math

import numpy as np
import pytest

from whirlo.oscfreq import nonmonotonic_steps, oscillation_freq_hz, ppm

LM, CM = 55.597e-3, 1.78e-15
FS = 1 / (2 * math.pi * math.sqrt(LM * CM))


def test_pure_load_capacitance_gives_textbook_pulling():
    f = np.linspace(15.99e6, 16.01e6, 201)
    for c_total in (7e-12, 10.87e-12, 14e-12):
        zc = 1 / (1j * 2 * np.pi * f * c_total)
        exact = 1 / (2 * math.pi * math.sqrt(LM * CM * c_total / (CM + c_total)))
        got = oscillation_freq_hz(f, zc, LM, CM)
        assert got == pytest.approx(exact, rel=1e-10)
        assert ppm(got, FS) == pytest.approx(CM / (2 * c_total) * 1e6, rel=2e-4)


def test_sweep_must_bracket():
    f = np.linspace(16.1e6, 16.2e6, 11)
    with pytest.raises(ValueError, match="does not cross"):
        oscillation_freq_hz(f, 1 / (1j * 2 * np.pi * f * 10e-12), LM, CM)


def test_nonmonotonic():
    assert nonmonotonic_steps(np.array([1, 2, 3, 4]), True) == 0
    assert nonmonotonic_steps(np.array([1, 2, 2, 4, 3]), True) == 2
    assert nonmonotonic_steps(np.array([4, 3, 3.5, 1]), False) == 1
