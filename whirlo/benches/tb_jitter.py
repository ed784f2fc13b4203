"""tb_jitter as a flow bench: CLK period jitter from noise sized by .noise -> row jitter_rms.

Method (one corner):
 1. bench/tb_noise.spice: .noise of the amplifier at its regulated operating point (boost off, core PMOS at
    I_REG_A, trim code CODE, C0 and pads) at XOUT, and of the squarer held at its trip point at S1 (stage-1
    output, the node that decides the edge) and at S2 (stage-2 output: both stages' noise), each also
    referred to the squarer's XOUT pin.
 2. Crystal model: the motional arm is left out of tb_noise and the drive is an ideal sine. Why: a full-Q
    crystal (Q ~ 1e5..3e5) filters the amplifier noise only within f0/2Q ~ 30..80 Hz of f0, and that band is
    sampled once per period by the rising edges, so it aliases to ~0 Hz where the period weight
    w = 4 sin^2(pi f T) (whirlo/jitter.py) is ~1e-10: close-in phase noise is no period jitter. Beside that
    band the arm is an open circuit and the crystal is just C0, so the amplifier's wideband noise current
    reaches XOUT through the load capacitors and is kept here, with tb_noise's spectrum. (A reduced-Q crystal,
    as in the start-up benches, or the arm at a static operating point would show a resonance that the
    regulated nonlinear oscillator does not have.) The squarer's own noise adds directly to edge timing: it is
    a white source in series with its input of the density that gives the same weighted power at S2 as
    .noise (equivalent_white; S2 rather than S1 so that stage 2's noise, referred back through stage 1's
    gain, is counted: ~20 % of the power with stage 2 at 4 units). Keeping the input-referred spectrum's
    shape instead (whirlo.jitter.held_above_minimum) changed the result by < 10 % (7.2 vs 7.9 ps on a trial
    sizing, same seed), inside the statistical interval. What the row bounds is the squarer's added jitter;
    the amplifier term (~2 ps at tt) is included because a user sees the sum.
 3. bench/tb_jitter.spice: ideal sine of the regulated XOUT amplitude (the spec's XIN target times C1/C2 at
    CODE: V_XOUT / V_XIN = C1 / C2 in a Pierce stage) plus the noise as a PWL of samples drawn with numpy's
    seeded generator (whirlo.jitter.synthesize: reproducible, unlike ngspice's trnoise), N_PERIODS periods
    after T_SETTLE_S; and the same run without noise (numerical period spread of the time step).
    jitter_rms = sqrt(noisy^2 - noiseless^2) is PERIOD jitter (rising edge to rising edge, the figure a
    synthesiser or a counter sees), not absolute (long-term) jitter, which close-in phase noise dominates.
    Confidence: N_PERIODS periods of white edge noise have an effective count of ~N/1.5 for the rms
    (successive periods share an edge: rho_1 = -0.5), i.e. +/-12 % at 95 % for 240 periods (rms_interval).
 4. Static check (static_job, static_check): the squarer held at its trip point (sine amplitude 0) with only the
    noise; the transient's weighted noise at S1 and of the injected source vn against tb_noise's spectra. It runs
    with the noise scaled by STATIC_SCALE, because .noise is a small-signal analysis: at full noise S1 wanders
    +/-20 mV about the trip (6 mV rms, mostly 1..10 MHz where stage 1's gain is ~50), which drives stage 2
    (gain ~50) rail to rail; stage 2's Miller capacitance then no longer loads S1, and the transient's S1/vn
    transfer exceeds .noise's by 1.7..3x in power over 3..80 MHz (measured at tt: S1 5.47 mV vs 3.79 mV
    weighted rms, vn 0.70 vs 0.65 mV). At 0.2x and 0.05x the transient's S1/vn transfer matches .noise's
    within 5 % in every band from 10 to 500 MHz. S1 is compared above STATIC_F_LO_HZ only (static_check).
    The jitter transient itself is large-signal and needs no such premise; the static check tests the noise
    synthesis (factor 2 of the one-sided density) and that the transient sees the squarer .noise describes.

jobs() runs the (0.5 s) noise deck itself, because the transient's noise samples depend on it; the flow then
runs the two transients of every corner in parallel.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from whirlo import jitter as jt
from whirlo import measure as m
from whirlo.benches import Context
from whirlo.benches.common import gates
from whirlo.crystal import load_crystals
from whirlo.pdk import repo_root
from whirlo.rows import measurement
from whirlo.sim import Job, SimError, run
from whirlo.spec import load_spec

NAME = "tb_jitter"
I_REG_A = 60e-6          # core PMOS current at regulation (as tb_negres / tb_trim)
I_BST_A = 10e-6          # boost reference (boost off: only biases the idle NBIAS node)
CODE = 15                # mid trim code
XDC_V = 0.6              # squarer input DC (AC-coupled: the trip replica sets its stage-1 bias)
F_LO_HZ, F_HI_HZ = 1e3, 1e10          # .noise sweep
DT_S = 0.25e-9           # noise sample step: flat (sinc^4 > 0.8) to ~0.5 GHz, past stage 1's noise bandwidth
N_PERIODS = 240          # periods measured: 95 % interval of the rms +/-12 % (rms_interval, n_eff ~ 160)
N_QUIET = 64             # periods of the noiseless run: its ~1 ps floor is removed in quadrature from ~6 ps
STATIC_SCALE = 0.1       # static check at 1/10 of the noise: small-signal, as .noise (see 4. above)
STATIC_PERIODS = 24      # static check length after T_SETTLE_S: 1.5 us
STATIC_F_LO_HZ = 10e6    # S1 compared above this (static_check: the estimate scatters below)
STATIC_NSEG = 4          # Welch segments of its PSD: 0.6 us, ~1.7 MHz bins (|H| falls steeply over 1..10 MHz; at 8
                         # segments the bias of the coarser bins added ~7 % to S1 on a 3 us run)
T_SETTLE_S = 1.0e-6      # skipped at the start: A's DC (RF x (CC + gate)) settles after the sine starts:
                         # the first periods are 146, 92, 61 ... ps long, < 1 ps off after ~0.8 us
SEED = 1
PWL_SEGMENT = 4000       # points per PWL piece (whirlo.jitter.pwl_segments: ngspice's PWL lookup is a linear scan)
CLK_LEVEL = 0.5          # CLK crossing level as a fraction of VDD
TIMEOUT_S = 3600.0       # per transient: every PWL point is a breakpoint (~4.5 time points per DT_S);
                         # a busy host needs the margin


@dataclass(frozen=True)
class Sizing:
    """Noise for tb_jitter: squarer white equivalent s_sq (V^2/Hz at its XOUT pin, both stages), amplifier XOUT
    spectrum s_amp (V^2/Hz) on f_hz, weighted powers (V^2) at S1 (squarer) and XOUT (amplifier) from .noise, and an
    amplitude scale (1; a planted fault multiplies it)."""

    s_sq: float
    f_hz: np.ndarray
    s_amp: np.ndarray
    p_s1: float
    p_amp: float
    scale: float = 1.0

    def samples(self, n: int, seed: int) -> np.ndarray:
        """n noise samples (V) every DT_S at the squarer's input: amplifier spectrum plus squarer white."""
        return self.scale * jt.synthesize(self.f_hz, self.s_amp + self.s_sq, DT_S, n, seed)


def f0_hz() -> float:
    """Clock frequency (Hz): the spec's target."""
    return load_spec().design["f_target_hz"]


def xout_amplitude_v() -> float:
    """Regulated XOUT amplitude (V, half of pp): XIN target x C1 / C2 at CODE (spec [design])."""
    d = load_spec().design
    c2 = d["c2_min_f"] + CODE * d["trim_lsb_f"]
    return 0.5 * d["vxin_target_pp_v"] * d["c1_f"] / c2


def noise_job(ctx: Context) -> Job:
    """The tb_noise deck at this corner."""
    c = ctx.corner
    params = {"C0": load_crystals()["nominal"].c0_f, "IREG": I_REG_A, "IBST": I_BST_A, "XDC": XDC_V,
              "FLO": F_LO_HZ, "FHI": F_HI_HZ, **gates(CODE, c.vdd_v), **ctx.base_params()}
    return Job(repo_root() / "bench" / "tb_noise.spice", c.process, c.temp_c, c.vdd_v,
               tuple(params.items()), name=ctx.name(NAME, "noise"))


def spectra(res) -> dict[str, np.ndarray]:
    """{'f', 'amp' (XOUT), 'out'/'in' (at S1 / referred to the squarer's XOUT pin), 'out2'/'in2' (at S2, the
    second stage's output / referred to XOUT: both stages' noise)} one-sided V^2/Hz from tb_noise."""
    f = res.vec("amp", "frequency")
    if not (np.array_equal(f, res.vec("sq", "frequency")) and np.array_equal(f, res.vec("sq2", "frequency"))):
        raise SimError(f"deck {res.name}: amplifier and squarer noise sweeps differ")
    return {"f": f, "amp": np.abs(res.vec("amp", "onoise_spectrum")) ** 2,
            "out": np.abs(res.vec("sq", "onoise_spectrum")) ** 2,
            "in": np.abs(res.vec("sq", "inoise_spectrum")) ** 2,
            "out2": np.abs(res.vec("sq2", "onoise_spectrum")) ** 2,
            "in2": np.abs(res.vec("sq2", "inoise_spectrum")) ** 2}


def sizing(res, scale: float = 1.0) -> Sizing:
    """Noise of a tb_noise result; `scale` multiplies the sample amplitudes (planted-fault tests)."""
    sp, period = spectra(res), 1.0 / f0_hz()
    return Sizing(jt.equivalent_white(sp["f"], sp["out2"], sp["in2"], period), sp["f"], sp["amp"],
                  jt.weighted_power(sp["f"], sp["out"], period), jt.weighted_power(sp["f"], sp["amp"], period),
                  scale)


def jitter_job(ctx: Context, sz: Sizing, tag: str, noisy: bool = True, amp_v: float | None = None,
               n_periods: int = N_PERIODS, seed: int = SEED) -> Job:
    """One tb_jitter transient: noisy or noiseless, sine amplitude amp_v (default regulated; 0 = static)."""
    c = ctx.corner
    amp = xout_amplitude_v() if amp_v is None else amp_v
    t_stop = T_SETTLE_S + n_periods / f0_hz()
    n = int(math.ceil(t_stop / DT_S)) + 2
    noise = sz.samples(n, seed) if noisy else np.zeros(n)
    params = {"AMP": amp, "XDC": XDC_V, "F0": f0_hz(), "DT": DT_S, "TSTOP": t_stop,
              "NOISE_SOURCES": jt.pwl_sources(noise, DT_S, "Vn", "xsq", "s0", PWL_SEGMENT), **ctx.base_params()}
    return Job(repo_root() / "bench" / "tb_jitter.spice", c.process, c.temp_c, c.vdd_v,
               tuple(params.items()), name=ctx.name(NAME, tag), timeout_s=TIMEOUT_S)


def jobs(ctx: Context) -> list[Job]:
    """Run tb_noise now (sizes the sources), return the noisy and noiseless transients."""
    sz = sizing(run(noise_job(ctx)))
    return [jitter_job(ctx, sz, "noisy"), jitter_job(ctx, sz, "quiet", noisy=False, n_periods=N_QUIET)]


def static_job(ctx: Context, noise_res, tag: str = "static", n_periods: int = STATIC_PERIODS) -> Job:
    """The static case (sine amplitude 0) with the noise of a tb_noise result scaled by STATIC_SCALE; check it with
    static_check(noise_res, result, sizing(noise_res, STATIC_SCALE))."""
    return jitter_job(ctx, sizing(noise_res, scale=STATIC_SCALE), tag, amp_v=0.0, n_periods=n_periods)


def clk_periods(res, vdd_v: float) -> np.ndarray:
    """CLK periods (s) after T_SETTLE_S, crossings at CLK_LEVEL x VDD."""
    return m.periods(res.vec("j", "time"), res.vec("j", "v(clk)"), T_SETTLE_S, None, CLK_LEVEL * vdd_v)


def figures(noisy, quiet, vdd_v: float) -> dict[str, float]:
    """Period jitter (s rms): noisy run, noiseless run, the difference in quadrature and its 95 % interval
    (rms_interval of the noisy periods, floor removed from both ends); mean period (s), period count."""
    p_n, p_q = clk_periods(noisy, vdd_v), clk_periods(quiet, vdd_v)
    expected = (noisy.vec("j", "time")[-1] - T_SETTLE_S) * f0_hz()
    if not expected - 3 < len(p_n) < expected + 1:   # a missed or extra edge is a failure, not a sample
        raise SimError(f"deck {noisy.name}: {len(p_n)} CLK periods, expected {expected:.0f}")
    j_n, j_q = float(np.std(p_n)), float(np.std(p_q))
    lo, hi = jt.rms_interval(p_n)
    return {"jitter_noisy": j_n, "jitter_quiet": j_q, "jitter": jt.quadrature_sub(j_n, j_q),
            "jitter_lo": jt.quadrature_sub(lo, j_q), "jitter_hi": jt.quadrature_sub(hi, j_q),
            "period": float(np.mean(p_n)), "n_periods": float(len(p_n))}


def rows(ctx: Context, results) -> list:
    """Row jitter_rms at this corner: noisy run's period jitter minus the numerical floor in quadrature."""
    fig = figures(results[0], results[1], ctx.corner.vdd_v)
    return [measurement("jitter_rms", ctx.corner, ctx.netlist_kind, fig["jitter"])]


def _pwl_shape(f_hz) -> np.ndarray:
    """Spectrum shape of a PWL through samples every DT_S (linear interpolation): sinc^4(f DT_S)."""
    return np.sinc(np.asarray(f_hz, float) * DT_S) ** 4


def static_check(noise_res, static_res, sz: Sizing) -> dict[str, float]:
    """Static case (tb_jitter with AMP = 0: squarer at its trip point, only the noise): weighted rms (V, sqrt
    of integral S w df) of the injected noise vn and of S1, from the transient's PSD and from tb_noise.
    vn expects the amplifier spectrum plus the squarer white over the whole band; S1 the same through |H|^2
    above STATIC_F_LO_HZ (both with the PWL's sinc^4 shape and sz.scale^2). Why S1 only above: below ~10 MHz
    S1's weighted power sits in a few PSD bins of the short run (|H| ~ 50 there) and its estimate scatters
    by +/-25 % between 1.5 us windows of one run; above, it holds within a few % and it is the band that
    decides an edge (stage 1's noise bandwidth at a crossing is ~180 MHz)."""
    sp, period = spectra(noise_res), 1.0 / f0_hz()
    t = static_res.vec("j", "time")
    keep = t >= T_SETTLE_S
    out = {}
    for key, node, f_lo in (("s1", "v(xsq.s1)", STATIC_F_LO_HZ), ("vn", "vn", 0.0)):
        f, s = jt.psd(t[keep], static_res.vec("j", node)[keep], DT_S / 2, STATIC_NSEG)
        band = f >= f_lo
        out[f"{key}_tran"] = math.sqrt(jt.weighted_power(f[band], s[band], period))
    shape, k2 = _pwl_shape(sp["f"]), sz.scale ** 2
    h2 = sp["out"] / sp["in"]
    band = sp["f"] >= STATIC_F_LO_HZ
    s1 = (sz.s_sq + sz.s_amp) * h2 * shape
    out["s1_noise"] = math.sqrt(k2 * jt.weighted_power(sp["f"][band], s1[band], period))
    out["vn_noise"] = math.sqrt(k2 * jt.weighted_power(sp["f"], (sz.s_sq + sz.s_amp) * shape, period))
    return out


def analytic(noise_res, quiet_res, sz: Sizing, vdd_v: float) -> dict[str, float]:
    """Estimates sigma_T ~ sqrt(2) v_n,rms / slope (s), with v_n,rms^2 = (weighted power) / 2 (w averages 2
    for wideband noise), in two places:
      xout: input-referred at the squarer's XOUT pin, slope A w0 of the sine; the squarer's white density over
            stage 1's small-signal noise bandwidth at the trip point (integral |H|^2 df / max |H|^2) plus the
            amplifier's weighted XOUT noise;
      s1:   at the decision node S1, its weighted noise at the trip point (squarer + amplifier through |H|^2)
            over S1's slope at the crossings that make CLK's rising edges (S1 falls: CLK is in phase with
            S2), measured in the noiseless run."""
    sp = spectra(noise_res)
    h2 = sp["out"] / sp["in"]
    bn = float(np.trapezoid(h2, sp["f"]) / np.max(h2))
    vn_x = math.sqrt(sz.s_sq * bn + sz.p_amp / 2)
    slope_x = xout_amplitude_v() * 2 * math.pi * f0_hz()
    t, s1 = quiet_res.vec("j", "time"), quiet_res.vec("j", "v(xsq.s1)")
    tc = m.crossings(t, s1, noise_res.values["vs1"], rising=False, t0=T_SETTLE_S)
    slope_s1 = float(np.mean(np.interp(tc, t, np.gradient(s1, t))))
    p_s1 = jt.weighted_power(sp["f"], (sz.s_sq + sz.s_amp) * h2, 1.0 / f0_hz())
    vn_s1 = math.sqrt(p_s1 / 2)
    return {"bn_hz": bn, "vn_xout": vn_x, "slope_xout": slope_x, "sigma_xout": jt.jitter_analytic(vn_x, slope_x),
            "vn_s1": vn_s1, "slope_s1": slope_s1, "sigma_s1": jt.jitter_analytic(vn_s1, slope_s1)}


def report(set_name: str = "ci", n_periods: int = N_PERIODS) -> int:
    """Long form (make jitter): at every corner of the set, n_periods of the noisy run and N_QUIET of the
    noiseless one; prints the period jitter with its 95 % interval and returns 1 when an upper bound fails the
    jitter_rms row (0 otherwise)."""
    from whirlo.corners import load_set
    from whirlo.sim import run_many

    row = load_spec().row("jitter_rms")
    ctxs = [Context(c, repo_root() / "netlist") for c in load_set(set_name)]
    plan = []
    for ctx in ctxs:
        sz = sizing(run(noise_job(ctx)))
        plan += [jitter_job(ctx, sz, f"long{n_periods}", n_periods=n_periods),
                 jitter_job(ctx, sz, "quiet", noisy=False, n_periods=N_QUIET)]
    res = run_many(plan)
    bad = 0
    for k, ctx in enumerate(ctxs):
        fig = figures(res[2 * k], res[2 * k + 1], ctx.corner.vdd_v)
        ok = row.passes(fig["jitter_hi"])
        bad += not ok
        print(f"jitter {ctx.corner.label}: {fig['jitter'] * 1e12:.2f} ps rms (95 % {fig['jitter_lo'] * 1e12:.2f}.."
              f"{fig['jitter_hi'] * 1e12:.2f}) over {fig['n_periods']:.0f} periods, noiseless floor "
              f"{fig['jitter_quiet'] * 1e12:.2f} ps; row {row.limit_text()}: {'pass' if ok else 'FAIL'}")
    return 1 if bad else 0


if __name__ == "__main__":
    import argparse

    ap = argparse.ArgumentParser(description="tb_jitter long form: period jitter with its 95 % interval per corner")
    ap.add_argument("--set", default="ci")
    ap.add_argument("--periods", type=int, default=N_PERIODS)
    a = ap.parse_args()
    raise SystemExit(report(a.set, a.periods))
