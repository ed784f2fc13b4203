"""Core benches: negative resistance (tb_negres) and reduced-Q start-up (tb_startup), with planted faults.

Figures are written to build/results/core_figures.json. Limits: start-up |Re Z| >= 5 x 70 ohm (max-ESR
crystal, production margin, REFERENCE.md 2); regulated XIN swing 0.4-0.8 Vpp; steady current <= 150 uA
(design decisions). Bench placeholders are documented in each deck's header.
"""
from __future__ import annotations

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from whirlo import measure as m
from whirlo import pierce
from whirlo.crystal import load_crystals
from whirlo.pdk import build_dir, repo_root
from whirlo.sim import Job, SimError, run_many

F_HZ = 16e6
ESR_MAX_OHM = 70.0
MARGIN = 5.0                       # |Re Z| >= 5 x ESR at start-up (production practice)
I_REG_A = 60e-6                    # fixed core current until the amplitude loop exists
I_BST_A = 10e-6                    # boost reference (x80 mirror)
T_EN_S, T_HO_S, T_STOP_S = 0.1e-6, 8e-6, 20e-6
VALID_PP_V = 0.35                  # clock-valid threshold on XIN (design decisions)
SWING_PP_V = (0.4, 0.8)            # regulated XIN swing window
I_STEADY_MAX_A = 150e-6
SETTLE_SPAN_S = 6e-6               # the final envelope may move < 10 % over this span (no slow collapse)
BENCH = repo_root() / "bench"
FIGURES: dict[str, float] = {}


def gates(code: int) -> dict[str, float]:
    """Trim gate voltages G0..G4 (V) for a trim code 0..31."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} outside 0..31")
    return {f"G{k}": (1.8 if code >> k & 1 else 0.0) for k in range(5)}


def crystal_include(name: str, rm_ohm: float | None = None) -> Path:
    """Write build/crystal/<name>.spice: subckt `crystal xin xout` from spec/crystals.toml (Rm overridable)."""
    xtal = load_crystals()[name]
    if rm_ohm is not None:
        xtal = replace(xtal, rm_ohm=rm_ohm)
    tag = f"{name}_{xtal.rm_ohm:g}"
    path = build_dir("crystal") / f"{tag}.spice"
    path.write_text(f".subckt crystal xin xout\n{xtal.spice('xin', 'xout')}\n.ends crystal\n")
    return path


def planted_netlist(tag: str, file: str, old: str, new: str) -> Path:
    """Copy netlist/ to build/faults/<tag>/ with `old` replaced by `new` in `file`; return the folder."""
    folder = build_dir("faults", tag)
    for src in (repo_root() / "netlist").glob("*.spice"):
        text = src.read_text()
        if src.name == file:
            if old not in text:
                raise AssertionError(f"planted fault: '{old}' not in {file}")
            text = text.replace(old, new)
        (folder / src.name).write_text(text)
    return folder


def negres_job(name: str, boost: bool, code: int, netlist: Path | None = None) -> Job:
    """tb_negres job at the boost (code 0) or regulated operating point."""
    params = {"C0": load_crystals()["nominal"].c0_f, "BOOST": 1.8 if boost else 0.0,
              "IREG": I_REG_A, "IBST": I_BST_A, **gates(code)}
    if netlist is not None:
        params["NETLIST"] = netlist
    return Job(BENCH / "tb_negres.spice", params=tuple(params.items()), name=name)


def startup_job(name: str, code: int = 16, netlist: Path | None = None) -> Job:
    """tb_startup job with the reduced-Q nominal crystal."""
    params = {"CRYSTAL": crystal_include("reduced_q"), "TEN": T_EN_S, "THO": T_HO_S, "TSTOP": T_STOP_S,
              "TMAX": 1e-9, "IREG": I_REG_A, "IBST": I_BST_A, **gates(code)}
    if netlist is not None:
        params["NETLIST"] = netlist
    return Job(BENCH / "tb_startup.spice", params=tuple(params.items()), name=name, timeout_s=300)


def two_port(res) -> dict[str, float]:
    """Pierce elements at 16 MHz from the AC-shorted runs: C1, C2, C3 (F), gm, g22 (S)."""
    f = res.vec("y1", "frequency")
    i = int(np.argmin(abs(f - F_HZ)))
    w = 2 * math.pi * f[i]
    v1, v2 = res.vec("y1", "v(xin)")[i], res.vec("y1", "v(xout)")[i]
    u1, u2 = res.vec("y2", "v(xin)")[i], res.vec("y2", "v(xout)")[i]
    y11, y21 = 1 / v1, -1j * w * 1.0 * v2 / v1          # 1 F short on XOUT
    y22, y12 = 1 / u2, -1j * w * 1.0 * u1 / u2          # 1 F short on XIN
    return {"c1": (y11 + y12).imag / w, "c2": (y22 + y12).imag / w, "c3": -y12.imag / w,
            "gm": y21.real, "g22": y22.real}


def negres_ok(rez_ohm: float) -> bool:
    """Start-up margin: Re(Z) at 16 MHz at least MARGIN x max ESR negative."""
    return rez_ohm <= -MARGIN * ESR_MAX_OHM


@pytest.fixture(scope="module")
def negres():
    jobs = [negres_job("nr_boost", True, 0), negres_job("nr_reg0", False, 0),
            negres_job("nr_reg16", False, 16), negres_job("nr_reg31", False, 31),
            negres_job("nr_fault_nmos", True, 0, planted_netlist(
                "nmos_shrunk", "xo_core.spice", "W=80 L=0.5 nf=16", "W=2 L=0.5 nf=1"))]
    return {j.name: r for j, r in zip(jobs, run_many(jobs))}


def test_negres_boost_margin_and_vittoz(negres):
    res = negres["nr_boost"]
    el = two_port(res)
    vittoz = float(pierce.re_zc(el["gm"], F_HZ, el["c1"], el["c2"], el["c3"]))
    FIGURES.update(rez_boost_ohm=res.values["rez"], vittoz_boost_ohm=vittoz, gm_boost_s=el["gm"],
                   g22_boost_s=el["g22"], c1_f=el["c1"], c2_code0_f=el["c2"], c3_f=el["c3"],
                   idd_boost_a=res.values["idd"])
    assert negres_ok(res.values["rez"])
    assert res.values["rez"] < -1000
    assert 17e-12 < el["c1"] < 19e-12 and 1.8e-12 < el["c3"] < 2.0e-12 and 9e-12 < el["c2"] < 11e-12
    # the ideal equation ignores the output conductance g22 (~0.3 mS vs w C2 ~ 1 mS) -> sim 60-100 % of it
    assert vittoz < res.values["rez"] < 0.6 * vittoz      # both negative
    assert 700e-6 < res.values["idd"] < 1000e-6


def test_negres_regulated_matches_vittoz(negres):
    for code in (0, 16, 31):
        res = negres[f"nr_reg{code}"]
        el = two_port(res)
        vittoz = float(pierce.re_zc(el["gm"], F_HZ, el["c1"], el["c2"], el["c3"]))
        FIGURES[f"rez_reg{code}_ohm"] = res.values["rez"]
        FIGURES[f"vittoz_reg{code}_ohm"] = vittoz
        FIGURES[f"c2_code{code}_f"] = el["c2"]
        assert res.values["rez"] == pytest.approx(vittoz, rel=0.15)
        assert res.values["rez"] < -2 * ESR_MAX_OHM     # sustains the max-ESR crystal with margin
    lsb = (FIGURES["c2_code31_f"] - FIGURES["c2_code0_f"]) / 31
    FIGURES["trim_lsb_f"] = lsb
    assert 0.6e-12 < lsb < 0.7e-12


def test_negres_planted_shrunk_nmos_fails(negres):
    rez = negres["nr_fault_nmos"].values["rez"]
    FIGURES["rez_fault_nmos_ohm"] = rez
    assert not negres_ok(rez)


def startup_figures(res) -> dict[str, float]:
    """Start-up figures from tran.raw: valid time, growth tau, hand-over dip, final swing, f, currents."""
    t = res.vec("tran", "time")
    xin, xout, idd = res.vec("tran", "v(xin)"), res.vec("tran", "v(xout)"), -res.vec("tran", "i(vdd)")
    tc, pp = m.envelope(t, xin, 1 / F_HZ)
    # exponential part: after the envelope's minimum (the enable transient settles, the amplifier turns
    # on) and below 0.1 Vpp (before the boosted amplitude limits)
    early = (tc > T_EN_S + 0.2e-6) & (tc < T_HO_S)
    start = tc[early][np.argmin(pp[early])]
    grow = (tc > start) & (pp > 3e-3) & (pp < 0.1) & (tc < T_HO_S)
    t_valid = m.envelope_time(t, xin, 1 / F_HZ, VALID_PP_V)
    at_ho = float(np.interp(T_HO_S, tc, pp))
    after = pp[(tc > T_HO_S) & (tc < T_HO_S + 3e-6)]
    t_end = T_STOP_S - 2e-6
    late = float(np.interp(t_end, tc, pp) / np.interp(t_end - SETTLE_SPAN_S, tc, pp) - 1)
    return {"t_valid_s": t_valid - T_EN_S,
            "tau_s": m.growth_tau(t, xin, 1 / F_HZ, t0=tc[grow][0], t1=tc[grow][-1]),
            "pp_at_handover_v": at_ho, "handover_dip": float(after.min() / at_ho),
            "late_drift": late,
            "xin_pp_v": m.peak_to_peak(t, xin, t0=t_end), "xout_pp_v": m.peak_to_peak(t, xout, t0=t_end),
            "f_hz": m.frequency(t, xin, t0=t_end - 2e-6), "i_steady_a": m.mean(t, idd, t0=t_end),
            "i_boost_a": m.mean(t, idd, t0=T_HO_S - 1e-6, t1=T_HO_S),
            "energy_to_valid_j": m.energy(t, idd, np.full_like(t, 1.8), t0=T_EN_S, t1=t_valid)}


@pytest.fixture(scope="module")
def startup():
    jobs = [startup_job("su_nominal"),
            startup_job("su_fault_weak_source", netlist=planted_netlist(
                "weak_core_source", "xo_core.spice", "W=48 L=0.3 nf=8", "W=4 L=0.3 nf=1"))]
    return {j.name: startup_figures(r) for j, r in zip(jobs, run_many(jobs))}


def expected_tau(rez_ohm: float) -> float:
    """Envelope-model growth time constant of the reduced-Q nominal crystal for a given Re(Z), s."""
    x = load_crystals()["reduced_q"]
    return pierce.tau_growth(x.sim_lm_h, rez_ohm, x.rm_ohm)


def expected_f(c2_f: float) -> float:
    """Loaded resonance of the reduced-Q crystal with C1 = 18 pF, C3 extra 1 pF wiring, given C2, Hz."""
    x = load_crystals()["reduced_q"]
    cl = pierce.series_c(18e-12, c2_f) + 1e-12
    return x.fs_hz * (1 + x.sim_cm_f / (2 * (x.c0_f + cl)))


def test_startup_nominal(startup, negres):
    fig = startup["su_nominal"]
    FIGURES.update({f"startup_{k}": v for k, v in fig.items()})
    tau_model = expected_tau(negres["nr_boost"].values["rez"])
    FIGURES["startup_tau_model_s"] = tau_model
    assert fig["tau_s"] == pytest.approx(tau_model, rel=0.25)
    assert 1e-6 < fig["t_valid_s"] < T_HO_S
    assert fig["handover_dip"] > 0.9
    assert abs(fig["late_drift"]) < 0.1
    assert SWING_PP_V[0] <= fig["xin_pp_v"] <= SWING_PP_V[1]
    assert fig["i_steady_a"] < I_STEADY_MAX_A
    assert 600e-6 < fig["i_boost_a"] < 1000e-6
    c2_16 = two_port(negres["nr_reg16"])["c2"]
    assert fig["f_hz"] == pytest.approx(expected_f(c2_16), rel=2e-3)


def test_startup_planted_weak_core_source_is_caught(startup):
    """Core PMOS shrunk 12x (~5 uA): the oscillation must be seen to collapse after the hand-over."""
    fig = startup["su_fault_weak_source"]
    FIGURES["fault_weak_source_handover_dip"] = fig["handover_dip"]
    FIGURES["fault_weak_source_late_drift"] = fig["late_drift"]
    assert fig["handover_dip"] <= 0.9 or abs(fig["late_drift"]) >= 0.1


def test_zz_write_figures():
    """Write the measured figures (runs last in this module)."""
    path = build_dir("results") / "core_figures.json"
    path.write_text(json.dumps(FIGURES, indent=1, sort_keys=True))
    assert FIGURES
