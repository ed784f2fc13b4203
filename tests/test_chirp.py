"""whirlo/chirp.py: the injection law against a direct integration, and the sweep measurements on synthetic
waveforms with known answers (no simulator; < 1 s)."""
import math

import numpy as np
import pytest

from whirlo import chirp
from whirlo.crystal import load_crystals

X = load_crystals()["nominal"]


def test_injection_law_matches_envelope_integration():
    """A linear sweep through fs leaves V1/(2 Lm)/sqrt(r): the Fresnel integral, checked by integrating the
    envelope equation with the crystal's own decay over +/-12 coherence windows."""
    v1, rate = chirp.drive_fundamental_v(1.8), 5e11
    win = chirp.coherence_window_s(rate)
    direct = chirp.envelope_after_sweep_a(v1, X.lm_h, X.rm_ohm, X.fs_hz, X.fs_hz - 12 * win * rate, rate, 24 * win)
    law = chirp.injected_current_a(v1, X.lm_h, rate)
    assert direct == pytest.approx(law, rel=0.05)
    assert 25e-6 < law < 35e-6              # brief's rough figure ~20 uA at a 1 us window; ours 1.41 us


def test_slower_sweep_injects_more_as_sqrt():
    a = chirp.injected_current_a(2.0, X.lm_h, 4e11)
    b = chirp.injected_current_a(2.0, X.lm_h, 1e11)
    assert b / a == pytest.approx(2.0, rel=1e-9)


def test_off_resonance_sweep_injects_little():
    """A sweep that never reaches fs (the range misses the crystal) leaves far less than the law's figure."""
    v1, rate = chirp.drive_fundamental_v(1.8), 5e11
    far = chirp.envelope_after_sweep_a(v1, X.lm_h, X.rm_ohm, X.fs_hz, X.fs_hz - 4e6, rate, 4e-6)
    assert far < 0.1 * chirp.injected_current_a(v1, X.lm_h, rate)


def _linear_chirp(f0=11e6, rate=5e11, t_end=30e-6):
    t = np.linspace(0, t_end, 600001)
    return t, 0.9 + 0.9 * np.sin(2 * math.pi * (f0 * t + rate * t ** 2 / 2))


def test_sweep_figures_on_a_synthetic_linear_chirp():
    t, v = _linear_chirp()
    tm, f = chirp.instantaneous_frequency(t, v, 0.9)
    fig = chirp.sweep_figures(tm, f, 16e6)
    assert fig["t_cross_s"] == pytest.approx(10e-6, rel=1e-3)
    assert fig["rate_hz_per_s"] == pytest.approx(5e11, rel=1e-3)
    assert fig["f_min_hz"] == pytest.approx(11e6, rel=0.01)
    assert fig["f_max_hz"] == pytest.approx(26e6, rel=0.01)


def test_sweep_that_misses_fs_raises():
    t, v = _linear_chirp(f0=17e6)
    tm, f = chirp.instantaneous_frequency(t, v, 0.9)
    with pytest.raises(ValueError, match="never passes"):
        chirp.sweep_figures(tm, f, 16e6)


def test_flat_pin_raises():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(ValueError, match="not toggling"):
        chirp.instantaneous_frequency(t, np.zeros_like(t), 0.9)


def test_t_valid_rejects_an_injection_above_valid():
    with pytest.raises(ValueError):
        chirp.t_valid_s(24e-6, 0.3e-6, 60e-6, 400e-6, 317e-6, 5e-6)
    assert chirp.t_valid_s(24e-6, 0.3e-6, 60e-6, 30e-6, 317e-6, 5e-6) == pytest.approx(
        29.3e-6 + 60e-6 * math.log(317 / 30))


def test_best_sweep_time():
    assert chirp.best_sweep_time_s(60e-6, 0.5) == pytest.approx(60e-6)
