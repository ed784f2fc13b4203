"""Pierce oscillator equations (Vittoz, Degrauwe, Bitz, IEEE JSSC 23(3), 1988), SI units throughout.

C1: gate-side (XIN) load to ground, F; C2: drain-side (XOUT) load to ground, F; C3: capacitance across the
crystal (C0 plus pads and wiring), F; gm: amplifier transconductance, S; w: angular frequency, rad/s.
"""
from __future__ import annotations

import math

import numpy as np


def b_term(c1_f: float, c2_f: float, c3_f: float) -> float:
    """B = C1 C2 + C3 (C1 + C2), F^2."""
    return c1_f * c2_f + c3_f * (c1_f + c2_f)


def series_c(c1_f: float, c2_f: float) -> float:
    """Series combination Cs = C1 C2 / (C1 + C2), F."""
    return c1_f * c2_f / (c1_f + c2_f)


def re_zc(gm_s, f_hz: float, c1_f: float, c2_f: float, c3_f: float):
    """Real part of the impedance seen by the motional arm, ohm (negative: the amplifier supplies energy).

    Re(Zc) = -gm C1 C2 / (w^2 B^2 + C3^2 gm^2). Accepts a scalar or an array of gm.
    """
    w = 2 * math.pi * f_hz
    b = b_term(c1_f, c2_f, c3_f)
    gm = np.asarray(gm_s, dtype=float)
    return -gm * c1_f * c2_f / (w**2 * b**2 + c3_f**2 * gm**2)


def gm_crit(rm_ohm: float, f_hz: float, c1_f: float, c2_f: float, c3_f: float) -> float:
    """Critical transconductance for oscillation, S: gm_crit = Rm w^2 B^2 / (C1 C2) (small-Rm form)."""
    w = 2 * math.pi * f_hz
    return rm_ohm * w**2 * b_term(c1_f, c2_f, c3_f) ** 2 / (c1_f * c2_f)


def gm_opt(f_hz: float, c1_f: float, c2_f: float, c3_f: float) -> float:
    """Transconductance at which |Re(Zc)| peaks, S: gm_opt = w B / C3."""
    return 2 * math.pi * f_hz * b_term(c1_f, c2_f, c3_f) / c3_f


def rn_max(f_hz: float, c1_f: float, c2_f: float, c3_f: float) -> float:
    """Peak negative resistance |Rn|max = 1 / (2 w C3 (1 + C3 / Cs)), ohm."""
    w = 2 * math.pi * f_hz
    return 1.0 / (2 * w * c3_f * (1 + c3_f / series_c(c1_f, c2_f)))


def tau_growth(lm_h: float, rn_ohm: float, rm_ohm: float) -> float:
    """Envelope time constant tau = 2 Lm / (|Rn| - Rm), s; raises if the loop cannot grow (|Rn| <= Rm)."""
    margin = abs(rn_ohm) - rm_ohm
    if margin <= 0:
        raise ValueError(f"|Rn| = {abs(rn_ohm):.1f} ohm does not exceed Rm = {rm_ohm:.1f} ohm: no start-up")
    return 2 * lm_h / margin


def pulling_ppm_per_pf(cm_f: float, c0_f: float, cl_f: float) -> float:
    """Pulling sensitivity S = Cm / (2 (C0 + CL)^2), returned in ppm per pF of CL."""
    return cm_f / (2 * (c0_f + cl_f) ** 2) * 1e6 * 1e-12


def load_offset_ppm(cm_f: float, c0_f: float, cl_f: float) -> float:
    """Frequency of the loaded crystal above its series resonance, df/f = Cm / (2 (C0 + CL)), ppm."""
    return cm_f / (2 * (c0_f + cl_f)) * 1e6


def drive_level_w(rm_ohm: float, f_hz: float, c1_f: float, v_xin_pk_v: float) -> float:
    """Crystal drive level P = Rm Im^2 / 2 with Im = w C1 V_xin,peak, W."""
    im = 2 * math.pi * f_hz * c1_f * v_xin_pk_v
    return rm_ohm * im**2 / 2
