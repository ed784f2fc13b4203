"""tb_trim as a flow bench: trimmed oscillation frequency of the full-Q nominal crystal for every trim code
-> rows f_err_trim_ppm (best code against the design's f_target_hz) and trim_range_ppm (code 0 minus code 31).
The frequency's wrong-way steps are kept as a diagnostic (trim_nonmono_freq); the trim_nonmono row comes from
the detector readback (whirlo/benches/tb_readback.py), as the brief asks.

Method: bench/tb_trim.spice measures the small-signal impedance Zc(f) across the crystal pins (amplifier,
loads, C0, wiring, pads) at each code in one ngspice session; the nominal crystal's motional arm (Lm, Cm from
spec/crystals.toml) is applied here, and f_osc is where Im Zc + w Lm - 1/(w Cm) = 0 (whirlo/oscfreq.py).

Why small-signal at the regulated bias: the frequency is set by the reactance the motional arm sees, which is
dominated by the linear MiM loads, C0 and pads (C1 ~ 18 pF, C2 9.5-26.5 pF, C3 1.87 pF); the amplifier enters
through its device capacitances and, second-order, through gm (Vittoz: Xc ~ -1/(w Cs) with a correction of
order (gm / gm_opt)^2, gm ~ 1 mS << gm_opt ~ 12-21 mS). Steady oscillation runs with the boost off and the core
at the amplitude loop's current, so that is the bias to linearise at; the start-up bias (boost on, gm ~ 10 mS)
would pull the estimate by tens of ppm. Sensitivities measured with this bench (tt 27 C):
  * bias: I_REG 60 -> 30 uA moves f_osc by -1.6 ppm at code 15 (15 uA: -2.1 ppm; 150 uA: +8.2 ppm), so the
    estimate is only as good as the assumed regulated current (amp_loop limits it to ~80-120 uA, regulates
    below that);
  * large signal: a reduced-Q (q 100) transient of this same circuit at code 15, fixed 60 uA, compared with
    this bench's prediction for the same q-scaled crystal (pulling scales with q, so the ppm difference / q
    is the full-Q error): at small swing (30 uA run, 0.02 Vpp) it agrees within 0.03 ppm; the frequency then falls
    with amplitude: -0.6 ppm at 0.6 Vpp on XIN (the regulated target), -1.1 ppm at 0.72 Vpp, -2.1 ppm at
    0.86 Vpp (growing, not yet settled; the XIN DC level sinks from 0.58 to 0.40 V at the fixed current).
So the small-signal figure is expected ~0.5-1 ppm high at the regulated swing, about the 0.5 ppm the
f_err_trim_ppm row allows for pulling. In use the code is chosen on the running oscillator, so this offset
shifts which code is best, not the quantisation error the row bounds.
Not loaded here (as in tb_negres): the detector coupler on XIN (~0.32 pF, -0.7 ppm) and the squarer's coupler
on XOUT (~0.2 pF assumed, -0.4 ppm at code 15); both lower every code's frequency by ~1 ppm.
"""
from __future__ import annotations

import numpy as np

from whirlo.benches import Context
from whirlo.benches.common import CODES
from whirlo.crystal import load_crystals
from whirlo.oscfreq import nonmonotonic_steps, oscillation_freq_hz, ppm
from whirlo.pdk import repo_root
from whirlo.rows import measurement
from whirlo.sim import Job, SimError
from whirlo.spec import load_spec

NAME = "tb_trim"
I_REG_A = 60e-6          # core PMOS current at regulation (as tb_negres; amp_loop sets ~50-80 uA)
I_BST_A = 10e-6          # boost reference (boost off: only biases the idle NBIAS node)
F_LO_HZ = 15.99e6        # AC sweep: +/-625 ppm around 16 MHz brackets every code (trim range ~40 ppm)
F_HI_HZ = 16.01e6
N_POINTS = 5             # Zc is smooth over 20 kHz (load-tank poles are far away): linear interpolation
XTAL = "nominal"


def jobs(ctx: Context, i_reg_a: float = I_REG_A) -> list[Job]:
    """One deck: 32 codes, narrow AC sweep each, at the regulated operating point."""
    c = ctx.corner
    params = {"C0": load_crystals()[XTAL].c0_f, "IREG": i_reg_a, "IBST": I_BST_A, "FLO": F_LO_HZ,
              "FHI": F_HI_HZ, "NPTS": N_POINTS, **ctx.base_params()}
    return [Job(repo_root() / "bench" / "tb_trim.spice", c.process, c.temp_c, c.vdd_v,
                tuple(params.items()), name=ctx.name(NAME))]


def check_op(res, vdd_v: float) -> None:
    """Raise SimError if any code's DC pins sit outside the rails (a false operating point)."""
    for code in range(CODES):
        for node in ("vxin", "vxout"):
            v = res.values[f"{node}{code}"]
            if not -0.1 <= v <= vdd_v + 0.1:
                raise SimError(f"deck {res.name}: non-physical operating point at code {code}, "
                               f"{node[1:]} = {v:.3g} V")


def freqs_hz(res) -> np.ndarray:
    """Oscillation frequency (Hz) of the full-Q nominal crystal for codes 0..31."""
    xtal = load_crystals()[XTAL]
    out = []
    for code in range(CODES):
        raw = f"trim{code}"
        zc = res.vec(raw, "v(xin)") - res.vec(raw, "v(xout)")
        out.append(oscillation_freq_hz(res.vec(raw, "frequency"), zc, xtal.lm_h, xtal.cm_f))
    return np.array(out)


def figures(f_hz: np.ndarray, f_target_hz: float) -> dict[str, float]:
    """Figures of a code sweep: best-code error (ppm), range code 0 - code 31 (ppm), wrong-way steps of the
    frequency (diagnostic trim_nonmono_freq: the row trim_nonmono is tb_readback's)."""
    errs = np.array([ppm(f, f_target_hz) for f in f_hz])
    best = int(np.argmin(abs(errs)))
    return {"f_err_trim_ppm": float(errs[best]),
            "trim_range_ppm": float((f_hz[0] - f_hz[-1]) / f_target_hz * 1e6),
            "trim_nonmono_freq": float(nonmonotonic_steps(f_hz, increasing=False))}


ROWS = ("f_err_trim_ppm", "trim_range_ppm")


def rows(ctx: Context, results) -> list:
    """The two frequency-trim rows at this corner."""
    check_op(results[0], ctx.corner.vdd_v)
    fig = figures(freqs_hz(results[0]), load_spec().design["f_target_hz"])
    return [measurement(k, ctx.corner, ctx.netlist_kind, fig[k]) for k in ROWS]
