"""tb_jitter (bench/tb_noise.spice, bench/tb_jitter.spice, whirlo/jitter.py): period jitter of CLK from noise
sized by .noise, at tt.

Checks: the row jitter_rms (limit from spec/spec.toml) held on the 95 % upper bound of the estimate (N_TEST
periods; the long form over the ci corners is `make jitter`); the static case (squarer at its trip point, only
the noise, scaled to small signal: tb_jitter.STATIC_SCALE): the transient's weighted rms at S1 and of the injected
noise agree with tb_noise within STATIC_TOL; the same seed twice gives the same periods to the last digit,
another seed a statistically consistent jitter (the two 95 % intervals overlap); planted faults: the noise 10x
larger (jitter ~10x, fails the row) and samples sized without the factor 2 of the one-sided density (static
check fails). The transients run in parallel over WHIRLO_JOBS workers: 384 s wall with 2 on a shared host at load
~20 (667 s ngspice CPU in all; the row run of N_TEST periods is the longest job).
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from whirlo import jitter as jt
from whirlo.benches import Context, tb_jitter as tj
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import run, run_many
from whirlo.spec import load_spec

ROW = load_spec().row("jitter_rms")
STATIC_TOL = 0.20        # static case: transient rms within 20 % of the integrated .noise (measured 1.06..1.09)
N_TEST = 128             # periods of the row run: 95 % interval of the rms about +/-16 % (n_eff ~ 85)
N_QUIET = 16             # periods of the noiseless run: its ~0.9 ps floor is removed in quadrature from ~6 ps
SHORT = 16               # periods of the seed and planted-fault runs
FAULT_SCALE = 10.0


@pytest.fixture(scope="module")
def runs():
    """tt: noise deck, then static, noisy, noiseless, seed 1 twice, seed 2 and a 10x-noise run."""
    ctx = Context(load_set("typ")[0], repo_root() / "netlist")
    noise = run(tj.noise_job(ctx))
    sz = tj.sizing(noise)
    big = tj.sizing(noise, scale=FAULT_SCALE)
    jobs = {"noisy": tj.jitter_job(ctx, sz, "t_noisy", n_periods=N_TEST),
            "static": tj.static_job(ctx, noise, "t_static"),
            "quiet": tj.jitter_job(ctx, sz, "t_quiet", noisy=False, n_periods=N_QUIET),
            "seed_a": tj.jitter_job(ctx, sz, "t_seed_a", n_periods=SHORT),
            "seed_a2": tj.jitter_job(ctx, sz, "t_seed_a2", n_periods=SHORT),
            "seed_b": tj.jitter_job(ctx, sz, "t_seed_b", n_periods=SHORT, seed=2),
            "x10": tj.jitter_job(ctx, big, "t_x10", n_periods=SHORT)}
    res = dict(zip(jobs, run_many(list(jobs.values()))))
    return ctx, noise, res


def _jitter(res, key, vdd):
    return tj.figures(res[key], res["quiet"], vdd)


def test_tt_within_row(runs):
    """The row at tt from the spec, and the 95 % upper bound of the estimate inside it too."""
    ctx, _, res = runs
    meas = tj.rows(ctx, [res["noisy"], res["quiet"]])
    assert [x.row for x in meas] == ["jitter_rms"]
    assert ROW.passes(meas[0].value), meas[0].value
    fig = _jitter(res, "noisy", ctx.corner.vdd_v)
    assert fig["jitter_lo"] < fig["jitter"] < fig["jitter_hi"]
    assert ROW.passes(fig["jitter_hi"]), fig


def test_tt_figures_physical(runs):
    """The bench measures something: ~16 MHz, full period count, noise above the numerical floor."""
    ctx, _, res = runs
    fig = _jitter(res, "noisy", ctx.corner.vdd_v)
    assert fig["period"] == pytest.approx(1 / tj.f0_hz(), rel=1e-4)
    assert fig["n_periods"] >= N_TEST - 2
    assert fig["jitter_quiet"] < 0.3 * fig["jitter_noisy"]
    assert 1e-12 < fig["jitter"] < 1e-10


def _static(noise, res):
    return tj.static_check(noise, res["static"], tj.sizing(noise, scale=tj.STATIC_SCALE))


def test_static_noise_matches_noise(runs):
    """Small-signal static case: S1 and the injected noise within STATIC_TOL of .noise (at full noise stage 2
    clips and S1 exceeds .noise by 1.44x in rms: tb_jitter.py, method 4)."""
    _, noise, res = runs
    chk = _static(noise, res)
    assert chk["s1_tran"] == pytest.approx(chk["s1_noise"], rel=STATIC_TOL)
    assert chk["vn_tran"] == pytest.approx(chk["vn_noise"], rel=STATIC_TOL)


def test_static_check_fails_on_missizing(runs):
    """Planted: samples of variance S / dt (the one-sided factor 2 forgotten) are sqrt(2) too large; the stage is
    linear at its trip point for these mV, so the S1 waveform scales by sqrt(2) -> the static check must fail."""
    _, noise, res = runs
    chk = _static(noise, res)
    assert abs(math.sqrt(2) * chk["s1_tran"] / chk["s1_noise"] - 1) > STATIC_TOL
    assert abs(math.sqrt(2) * chk["vn_tran"] / chk["vn_noise"] - 1) > STATIC_TOL


def test_same_seed_same_jitter(runs):
    """Same seed, same deck: the same samples and one OpenMP thread -> the same periods to the last digit."""
    ctx, _, res = runs
    a = tj.clk_periods(res["seed_a"], ctx.corner.vdd_v)
    b = tj.clk_periods(res["seed_a2"], ctx.corner.vdd_v)
    assert np.std(a) > 0 and np.array_equal(a, b)


def test_other_seed_consistent(runs):
    """Seed 2 gives other samples (another jitter) whose 95 % interval overlaps seed 1's."""
    ctx, _, res = runs
    a = tj.clk_periods(res["seed_a"], ctx.corner.vdd_v)
    b = tj.clk_periods(res["seed_b"], ctx.corner.vdd_v)
    assert np.std(a) != np.std(b)
    (lo_a, hi_a), (lo_b, hi_b) = jt.rms_interval(a), jt.rms_interval(b)
    assert lo_a < hi_b and lo_b < hi_a, (np.std(a), np.std(b))


def test_planted_10x_noise(runs):
    """Same seed, noise 10x: the same samples scaled, so jitter scales ~10x and fails the row."""
    ctx, _, res = runs
    one = _jitter(res, "seed_a", ctx.corner.vdd_v)["jitter"]
    ten = _jitter(res, "x10", ctx.corner.vdd_v)["jitter"]
    assert 7.0 < ten / one < 13.0, (one, ten)
    assert not ROW.passes(ten)


def test_analytic_estimate_brackets(runs):
    """sqrt(2) v_n / slope at the decision node S1 (its weighted noise at the trip point over its slope at the
    crossings) within 40 % of the transient."""
    ctx, noise, res = runs
    est = tj.analytic(noise, res["quiet"], tj.sizing(noise), ctx.corner.vdd_v)
    meas = _jitter(res, "noisy", ctx.corner.vdd_v)["jitter"]
    assert est["sigma_s1"] == pytest.approx(meas, rel=0.4)


# --- pure functions (whirlo/jitter.py) ---------------------------------------------------------------------

def test_synthesize_white_density_and_psd():
    """White S: samples of variance S / (2 dt); the linearly interpolated waveform has density S below 1/dt."""
    dt, s0 = 1e-9, 2e-16
    x = jt.synthesize([0.0, 1e12], [s0, s0], dt, 20000, seed=3)
    assert jt.white_density(x, dt) == pytest.approx(s0, rel=0.05)
    t = np.arange(x.size) * dt
    f, s = jt.psd(t, x, dt / 4)
    band = (f > 1e6) & (f < 50e6)
    assert np.mean(s[band]) == pytest.approx(s0, rel=0.1)


def test_synthesize_shaped_and_reproducible():
    """A one-pole spectrum comes out with its shape; the same seed gives the same samples, another does not."""
    dt, n = 1e-9, 1 << 15
    f = np.geomspace(1e3, 1e10, 200)
    spec = 1e-14 / (1 + (f / 2e6) ** 2)
    x = jt.synthesize(f, spec, dt, n, seed=5)
    fw, s = jt.psd(np.arange(n) * dt, x, dt)
    for fk in (1e6, 4e6, 2e7):
        k = np.argmin(abs(fw - fk))
        assert np.mean(s[k - 3:k + 4]) == pytest.approx(np.interp(fk, f, spec), rel=0.35), fk
    assert np.array_equal(x, jt.synthesize(f, spec, dt, n, seed=5))
    assert not np.allclose(x, jt.synthesize(f, spec, dt, n, seed=6))
    with pytest.raises(ValueError):
        jt.synthesize(f, -spec, dt, n, seed=5)


def test_pwl_body_lines():
    text = jt.pwl_body([0.0, 1e-3, -2e-3], 0.5e-9, per_line=2)
    lines = text.splitlines()
    assert lines[0].startswith("+ ") and len(lines) == 2
    nums = [float(v) for line in lines for v in line[2:].split()]
    assert nums == pytest.approx([0.0, 0.0, 0.5e-9, 1e-3, 1e-9, -2e-3])
    nums = [float(v) for v in jt.pwl_body([1e-3], 0.5e-9, first=4)[2:].split()]
    assert nums == pytest.approx([2e-9, 1e-3])


def _pieces_sum(pieces, dt, t):
    return sum(np.interp(t, (first + np.arange(p.size)) * dt, p) for first, p in pieces)


def test_pwl_segments_sum_to_the_pwl():
    """The series pieces reproduce the single PWL at any time (also between samples and across piece joints);
    planted: pieces that keep their neighbours' end samples (no zeroing) double the joints and are caught."""
    dt, x = 0.25e-9, np.random.default_rng(4).standard_normal(1003)
    t = np.sort(np.random.default_rng(5).uniform(0, (x.size - 1) * dt, 5000))
    t = np.concatenate([t, np.arange(x.size) * dt])
    ref = np.interp(t, np.arange(x.size) * dt, x)
    for seg in (1, 7, 100, 1003, 5000):
        assert _pieces_sum(jt.pwl_segments(x, seg), dt, t) == pytest.approx(ref, abs=1e-12), seg
    bad = [(max(s0 - 1, 0), x[max(s0 - 1, 0):s0 + 101]) for s0 in range(0, x.size, 100)]
    assert not np.allclose(_pieces_sum(bad, dt, t), ref)
    text = jt.pwl_sources(x[:10], dt, "Vn", "a", "b", 4)
    assert [ln.split()[:3] for ln in text.splitlines() if ln.startswith("Vn")] == \
        [["Vn0", "a", "Vn_1"], ["Vn1", "Vn_1", "Vn_2"], ["Vn2", "Vn_2", "b"]]
    with pytest.raises(ValueError):
        jt.pwl_segments(x, 0)


def test_rms_interval_covers_truth():
    """Periods from white edge noise (successive periods share an edge): the 95 % interval holds the true
    sigma_T = sqrt(2) sigma_edge in ~95 % of 400 trials, and the effective count is ~n / 1.5."""
    rng = np.random.default_rng(11)
    sigma_e, n, hits, counts = 1e-12, 240, 0, []
    for _ in range(400):
        per = np.diff(rng.normal(0, sigma_e, n + 1)) + 62.5e-9
        lo, hi = jt.rms_interval(per)
        hits += lo < math.sqrt(2) * sigma_e < hi
        counts.append(jt.effective_count(per))
    assert 0.90 < hits / 400 < 0.99
    assert np.median(counts) == pytest.approx(n / 1.5, rel=0.1)


def test_weighted_power_and_equivalent_white():
    f = np.linspace(0, 1e9, 200001)
    period = 1 / 16e6
    assert jt.weighted_power(f, np.full_like(f, 1e-16), period) == pytest.approx(2e-16 * 1e9, rel=1e-3)
    # gain 5 flat, input-referred 3e-16 V^2/Hz -> equivalent white is exactly that
    assert jt.equivalent_white(f[1:], np.full(f.size - 1, 25 * 3e-16), np.full(f.size - 1, 3e-16),
                               period) == pytest.approx(3e-16)
    assert jt.period_weight([0.0, 8e6], period) == pytest.approx([0.0, 4.0])


def test_quadrature_and_analytic():
    assert jt.quadrature_sub(5.0, 3.0) == pytest.approx(4.0)
    assert jt.quadrature_sub(3.0, 5.0) == 0.0
    assert jt.jitter_analytic(1e-3, 1e8) == pytest.approx(math.sqrt(2) * 1e-11)
