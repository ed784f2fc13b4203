"""whirlo.measure on synthetic waveforms with known answers (non-uniform steps like ngspice)."""
import numpy as np
import pytest

from whirlo import measure as m

F = 16e6
RNG = np.random.default_rng(1)


def _t(n_periods=50, pts=64, jitter=True):
    """Time axis with randomly perturbed steps (s)."""
    dt = np.full(n_periods * pts, 1 / F / pts)
    if jitter:
        dt *= RNG.uniform(0.5, 1.5, dt.size)
    return np.concatenate([[0.0], np.cumsum(dt)])


def test_frequency_of_sine():
    t = _t()
    assert m.frequency(t, 0.9 + 0.3 * np.sin(2 * np.pi * F * t)) == pytest.approx(F, rel=1e-4)


def test_frequency_wrong_signal_is_caught():
    """Planted fault: a 15 MHz signal must not read as 16 MHz within 1e-3."""
    t = _t()
    assert abs(m.frequency(t, np.sin(2 * np.pi * 15e6 * t)) / F - 1) > 0.05


def test_peak_to_peak_and_window():
    t = _t()
    y = 0.3 * np.sin(2 * np.pi * F * t) * (t > 1e-6)
    assert m.peak_to_peak(t, y, t0=1.2e-6) == pytest.approx(0.6, rel=2e-3)
    assert m.peak_to_peak(t, y, t1=0.9e-6) == 0.0
    with pytest.raises(ValueError):
        m.peak_to_peak(t, y, t0=10.0)


def test_duty_cycle_of_pulse_train():
    t = np.linspace(0, 20 / F, 200001)
    y = ((t * F) % 1.0 < 0.3).astype(float)
    assert m.duty_cycle(t, y) == pytest.approx(0.3, abs=1e-3)


def test_rms_and_mean():
    t = _t()
    y = 1.0 + 0.5 * np.sin(2 * np.pi * F * t)
    assert m.rms(t, y, ac=True) == pytest.approx(0.5 / np.sqrt(2), rel=2e-3)
    assert m.mean(t, y, t1=40 / F) == pytest.approx(1.0, rel=1e-4)


def test_growth_tau_of_exponential_envelope():
    tau = 0.4e-6
    t = _t(n_periods=60)
    y = 1e-3 * np.exp(t / tau) * np.sin(2 * np.pi * F * t)
    assert m.growth_tau(t, y, 1 / F) == pytest.approx(tau, rel=0.02)
    decaying = 1e-3 * np.exp(-t / tau) * np.sin(2 * np.pi * F * t)
    assert m.growth_tau(t, decaying, 1 / F) == pytest.approx(-tau, rel=0.02)


def test_threshold_and_envelope_time():
    t = np.linspace(0, 1e-6, 10001)
    assert m.threshold_time(t, t * 1e6, 0.25) == pytest.approx(0.25e-6, rel=1e-6)
    with pytest.raises(ValueError):
        m.threshold_time(t, t * 1e6, 2.0)
    tau = 0.5e-6
    t = _t(n_periods=60)
    y = 1e-3 * np.exp(t / tau) * np.sin(2 * np.pi * F * t)
    # p-p 2e-3*exp(t/tau) reaches 0.02 at t = tau ln 10
    assert m.envelope_time(t, y, 1 / F, 0.02) == pytest.approx(tau * np.log(10), rel=0.03)


def test_period_jitter_known_sigma():
    sigma = 50e-12
    per = 1 / F + RNG.normal(0, sigma, 2000)
    edges = np.concatenate([[0.0], np.cumsum(per)])
    t = np.linspace(0, edges[-1], 400 * len(per))
    y = np.sin(2 * np.pi * np.interp(t, edges, np.arange(len(edges))))  # zero phase at each edge
    assert m.period_jitter(t, y) == pytest.approx(sigma, rel=0.1)
    assert m.frequency(t, y) == pytest.approx(F, rel=1e-3)


def test_energy_of_constant_power():
    t = np.linspace(0, 1e-3, 101)
    assert m.energy(t, np.full_like(t, 1e-3), np.full_like(t, 1.8)) == pytest.approx(1.8e-6)
