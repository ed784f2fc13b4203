"""tb_jitter as a flow bench: CLK period jitter from trnoise sources sized by .noise -> row jitter_rms.

Method (one corner):
 1. bench/tb_noise.spice: .noise of the amplifier at its regulated operating point (boost off, core PMOS at
    I_REG_A, trim code CODE, C0 and pads) at XOUT, and of the squarer held at its trip point at S1 (stage-1
    output, the node that decides the edge), with the squarer's noise also referred to its XOUT pin.
 2. Sizing (whirlo.jitter): what period jitter weighs is S(f) w(f), w = 4 sin^2(pi f T) (whirlo/jitter.py):
    noise below ~f0/10 moves both edges of a period alike. The crystal only filters the amplifier noise that
    drives its motional arm, within f0/2Q ~ 30 Hz of 16 MHz (close-in phase noise, w ~ 1e-10 there: no
    period jitter); beside that narrow band the crystal is just C0, so the amplifier's wideband noise current
    reaches XOUT through the load capacitors and is kept here (a one-pole fit, S0 and fp, scaled to the same
    weighted power). The squarer's own noise adds directly to edge timing: it becomes a white source in
    series with its input with the density that gives the same weighted power at S1 (equivalent_white).
    trnoise amplitude NA = sqrt(S / 2 DT_S).
 3. bench/tb_jitter.spice: ideal sine of the regulated XOUT amplitude (the spec's XIN target times C1/C2 at
    CODE: V_XOUT / V_XIN = C1 / C2 in a Pierce stage) plus both sources, seed SEED, N_PERIODS periods after
    T_SETTLE_S; and the same run without noise (numerical period spread of the time step).
    jitter_rms = sqrt(noisy^2 - noiseless^2); both are kept in figures().

jobs() runs the (0.5 s) noise deck itself, because the transient's source amplitudes depend on it; the
flow then runs the two transients of every corner in parallel.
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
DT_S = 0.25e-9           # trnoise step: white to ~1 GHz, past stage 1's noise bandwidth (static check)
N_PERIODS = 160          # periods measured (~6 % statistical spread of an rms from 160 samples)
T_SETTLE_S = 0.25e-6     # skipped at the start (bias is at its operating point from t = 0)
SEED = 1
RA_OHM = 1e3             # Ra of the amplifier-noise RC in the bench
CLK_LEVEL = 0.5          # CLK crossing level as a fraction of VDD
TIMEOUT_S = 1800.0       # per transient: every trnoise sample is a breakpoint and ngspice takes ~4.5 time
                         # points per DT_S (measured, also in the static run): 1.8e5 points for 160 periods,
                         # ~3 s per us of simulated time on one loaded core; a busy host needs the margin


@dataclass(frozen=True)
class Sizing:
    """Noise sources for tb_jitter: squarer white density S_SQ (V^2/Hz) and NA (V), amplifier one-pole
    S0 (V^2/Hz), fp (Hz), NA (V), Ca (F); weighted powers (V^2) at S1 and XOUT from .noise."""

    s_sq: float
    na_sq: float
    s0_amp: float
    fp_amp: float
    na_amp: float
    ca_f: float
    p_s1: float
    p_amp: float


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
    """{'f', 'amp' (XOUT), 'out' (S1), 'in' (squarer referred to XOUT)} one-sided V^2/Hz from tb_noise."""
    f = res.vec("amp", "frequency")
    if not np.array_equal(f, res.vec("sq", "frequency")):
        raise SimError(f"deck {res.name}: amplifier and squarer noise sweeps differ")
    return {"f": f, "amp": np.abs(res.vec("amp", "onoise_spectrum")) ** 2,
            "out": np.abs(res.vec("sq", "onoise_spectrum")) ** 2,
            "in": np.abs(res.vec("sq", "inoise_spectrum")) ** 2}


def sizing(res, scale: float = 1.0) -> Sizing:
    """Noise sources from a tb_noise result; `scale` multiplies both amplitudes (planted-fault tests)."""
    sp, period = spectra(res), 1.0 / f0_hz()
    s_sq = jt.equivalent_white(sp["f"], sp["out"], sp["in"], period)
    s0, fp = jt.fit_single_pole(sp["f"], sp["amp"], period, f0_hz() / 30, 10 * f0_hz())
    return Sizing(s_sq, scale * jt.trnoise_rms(s_sq, DT_S), s0, fp, scale * jt.trnoise_rms(s0, DT_S),
                  1.0 / (2 * math.pi * RA_OHM * fp), jt.weighted_power(sp["f"], sp["out"], period),
                  jt.weighted_power(sp["f"], sp["amp"], period))


def jitter_job(ctx: Context, sz: Sizing, tag: str, noisy: bool = True, amp_v: float | None = None,
               n_periods: int = N_PERIODS, seed: int = SEED) -> Job:
    """One tb_jitter transient: noisy or noiseless, sine amplitude amp_v (default regulated; 0 = static)."""
    c = ctx.corner
    amp = xout_amplitude_v() if amp_v is None else amp_v
    params = {"AMP": amp, "XDC": XDC_V, "F0": f0_hz(), "NSQ": sz.na_sq if noisy else 0.0,
              "NAMP": sz.na_amp if noisy else 0.0, "DT": DT_S, "CA": sz.ca_f, "SEED": seed,
              "TSTOP": T_SETTLE_S + n_periods / f0_hz(), **ctx.base_params()}
    return Job(repo_root() / "bench" / "tb_jitter.spice", c.process, c.temp_c, c.vdd_v,
               tuple(params.items()), name=ctx.name(NAME, tag), timeout_s=TIMEOUT_S)


def jobs(ctx: Context) -> list[Job]:
    """Run tb_noise now (sizes the sources), return the noisy and noiseless transients."""
    sz = sizing(run(noise_job(ctx)))
    return [jitter_job(ctx, sz, "noisy"), jitter_job(ctx, sz, "quiet", noisy=False)]


def clk_periods(res, vdd_v: float) -> np.ndarray:
    """CLK periods (s) after T_SETTLE_S, crossings at CLK_LEVEL x VDD."""
    return m.periods(res.vec("j", "time"), res.vec("j", "v(clk)"), T_SETTLE_S, None, CLK_LEVEL * vdd_v)


def figures(noisy, quiet, vdd_v: float) -> dict[str, float]:
    """Period jitter (s rms): noisy run, noiseless run, and the difference in quadrature; mean period (s)."""
    p_n, p_q = clk_periods(noisy, vdd_v), clk_periods(quiet, vdd_v)
    expected = (noisy.vec("j", "time")[-1] - T_SETTLE_S) * f0_hz()
    if len(p_n) < expected - 3:                      # a missed or extra edge is a failure, not a sample
        raise SimError(f"deck {noisy.name}: {len(p_n)} CLK periods, expected {expected:.0f}")
    level = CLK_LEVEL * vdd_v
    j_n = m.period_jitter(noisy.vec("j", "time"), noisy.vec("j", "v(clk)"), T_SETTLE_S, None, level)
    j_q = m.period_jitter(quiet.vec("j", "time"), quiet.vec("j", "v(clk)"), T_SETTLE_S, None, level)
    return {"jitter_noisy": j_n, "jitter_quiet": j_q, "jitter": jt.quadrature_sub(j_n, j_q),
            "period": float(np.mean(p_n)), "n_periods": float(len(p_n))}


def rows(ctx: Context, results) -> list:
    """Row jitter_rms at this corner: noisy run's period jitter minus the numerical floor in quadrature."""
    fig = figures(results[0], results[1], ctx.corner.vdd_v)
    return [measurement("jitter_rms", ctx.corner, ctx.netlist_kind, fig["jitter"])]


def static_check(noise_res, static_res, sz: Sizing) -> dict[str, float]:
    """Static case (tb_jitter with AMP = 0: squarer at its trip point, only the noise sources): weighted rms
    (V, sqrt of integral S w df) at S1 and at the amplifier-noise node nb, from the transient's PSD and from
    tb_noise. S1 expects the squarer's own output noise plus the amplifier source through |H|^2."""
    sp, period = spectra(noise_res), 1.0 / f0_hz()
    t = static_res.vec("j", "time")
    keep = t >= T_SETTLE_S
    out = {}
    for key, node in (("s1", "v(xsq.s1)"), ("nb", "v(nb)")):
        f, s = jt.psd(t[keep], static_res.vec("j", node)[keep], DT_S / 2)
        out[f"{key}_tran"] = math.sqrt(jt.weighted_power(f, s, period))
    amp_fit = jt.single_pole(sp["f"], sz.s0_amp, sz.fp_amp)
    h2 = sp["out"] / sp["in"]
    out["s1_noise"] = math.sqrt(sz.p_s1 + jt.weighted_power(sp["f"], h2 * amp_fit, period))
    out["nb_noise"] = math.sqrt(sz.p_amp)
    return out


def analytic(noise_res, quiet_res, sz: Sizing, vdd_v: float) -> dict[str, float]:
    """Estimates sigma_T ~ sqrt(2) v_n,rms / slope (s), with v_n,rms^2 = (weighted power) / 2 (w averages 2
    for wideband noise), in two places:
      xout: input-referred at the squarer's XOUT pin, slope A w0 of the sine; the squarer's white density over
            stage 1's small-signal noise bandwidth at the trip point (integral |H|^2 df / max |H|^2) plus the
            amplifier's weighted XOUT noise;
      s1:   at the decision node S1, its weighted noise at the trip point (squarer + amplifier source through
            |H|^2, as static_check) over S1's slope at the crossings that make CLK's rising edges (S1 falls:
            CLK is in phase with S2), measured in the noiseless run."""
    sp = spectra(noise_res)
    h2 = sp["out"] / sp["in"]
    bn = float(np.trapezoid(h2, sp["f"]) / np.max(h2))
    vn_x = math.sqrt(sz.s_sq * bn + sz.p_amp / 2)
    slope_x = xout_amplitude_v() * 2 * math.pi * f0_hz()
    t, s1 = quiet_res.vec("j", "time"), quiet_res.vec("j", "v(xsq.s1)")
    tc = m.crossings(t, s1, noise_res.values["vs1"], rising=False, t0=T_SETTLE_S)
    slope_s1 = float(np.mean(np.interp(tc, t, np.gradient(s1, t))))
    amp_fit = jt.single_pole(sp["f"], sz.s0_amp, sz.fp_amp)
    p_s1 = sz.p_s1 + jt.weighted_power(sp["f"], h2 * amp_fit, 1.0 / f0_hz())
    vn_s1 = math.sqrt(p_s1 / 2)
    return {"bn_hz": bn, "vn_xout": vn_x, "slope_xout": slope_x, "sigma_xout": jt.jitter_analytic(vn_x, slope_x),
            "vn_s1": vn_s1, "slope_s1": slope_s1, "sigma_s1": jt.jitter_analytic(vn_s1, slope_s1)}
