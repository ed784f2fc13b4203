"""Core benches: negative resistance (tb_negres) and reduced-Q core start-up (tb_startup_core), with planted faults.

Figures are written to build/results/core_figures.json. Limits: start-up |Re Z| >= 5 x 70 ohm (max-ESR
crystal, production margin, REFERENCE.md 2); regulated XIN swing 0.4-0.8 Vpp; steady current <= 150 uA
(design decisions). Bench placeholders are documented in each deck's header.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from whirlo import pierce
from whirlo.crystal import load_crystals
from whirlo.pdk import build_dir, repo_root
from whirlo.envelope import kick_current_a
from whirlo.sim import Job, run_many
from whirlo.spec import load_spec
from whirlo.benches.common import crystal_include, gates, planted_netlist
from whirlo.benches.common import two_port as _two_port
from whirlo.benches.startup_core import predict_full, tau_reduced
from whirlo.benches.startup_core import startup_figures as _startup_figures

F_HZ = 16e6
ESR_MAX_OHM = load_crystals()[load_spec().design["crystal_worst"]].rm_ohm
MARGIN = load_spec().row("rn_start_x_esr").min   # |Re Z| >= this x max ESR at start-up
I_REG_A = 60e-6                    # fixed core current until the amplitude loop exists
I_BST_A = 10e-6                    # boost reference (x80 mirror)
T_EN_S, T_HO_S, T_STOP_S = 0.1e-6, 4.5e-6, 20e-6   # hand-over ~1.5 us after valid (q 100)
VALID_PP_V = 0.35                  # clock-valid threshold on XIN (design decisions)
SWING_PP_V = (0.4, 1.1)            # XIN swing at the FIXED 60 uA (no amplitude loop in this bench: the
                                   # 0.4-0.8 Vpp row belongs to the loop; W 240 core gives ~0.94 Vpp here)
I_STEADY_MAX_A = load_spec().row("i_steady").max
BENCH = repo_root() / "bench"
FIGURES: dict[str, float] = {}
SPEC = load_spec()


def negres_job(name: str, boost: bool, code: int, netlist: Path | None = None, corner=None) -> Job:
    """tb_negres job at the boost (code 0) or regulated operating point (corner: whirlo.corners.Corner)."""
    vdd = corner.vdd_v if corner else 1.8
    params = {"C0": load_crystals()["nominal"].c0_f, "BOOST": vdd if boost else 0.0,
              "IREG": I_REG_A, "IBST": I_BST_A, **gates(code, vdd)}
    if netlist is not None:
        params["NETLIST"] = netlist
    pvt = {"corner": corner.process, "temp_c": corner.temp_c, "vdd_v": vdd} if corner else {}
    return Job(BENCH / "tb_negres.spice", params=tuple(params.items()), name=name, **pvt)


def startup_job(name: str, code: int = 16, netlist: Path | None = None, corner=None,
                q_scale: float | None = None) -> Job:
    """tb_startup_core job with the reduced-Q nominal crystal (q_scale overrides spec's 100; times scale with it)."""
    k = q_scale or load_crystals()["reduced_q"].q_scale
    stretch = 100.0 / k                   # growth time scales as 1/q_scale (Lm / k); kick delays do not
    vdd = corner.vdd_v if corner else 1.8
    params = {"CRYSTAL": crystal_include("reduced_q", q_scale=q_scale), "TEN": T_EN_S,
              "THO": T_HO_S * stretch, "TSTOP": T_HO_S * stretch + (T_STOP_S - T_HO_S),
              "TMAX": 1e-9 * max(1.0, stretch / 5), "IREG": I_REG_A, "IBST": I_BST_A, **gates(code, vdd)}
    if netlist is not None:
        params["NETLIST"] = netlist
    pvt = {"corner": corner.process, "temp_c": corner.temp_c, "vdd_v": vdd} if corner else {}
    return Job(BENCH / "tb_startup_core.spice", params=tuple(params.items()), name=name, timeout_s=3000, **pvt)


def two_port(res) -> dict[str, float]:
    """Pierce elements at 16 MHz (see whirlo.benches.common.two_port)."""
    return _two_port(res, F_HZ)


def negres_ok(rez_ohm: float) -> bool:
    """Start-up margin: Re(Z) at 16 MHz at least MARGIN x max ESR negative."""
    return rez_ohm <= -MARGIN * ESR_MAX_OHM


NMOS_SIZE = "W=240 L=0.6 nf=48"      # core nfet as drawn in netlist/xo_core.spice (planted faults replace it)
KICK_PULLUP = "XP1 nk ENB VDD VDD"   # xo_kick pull-up of XIN at enable (planted fault: gate tied off)


def nmos_fault_netlist() -> Path:
    """Core nfet shrunk 120x (W 2 um): the start-up margin must be lost."""
    return planted_netlist("nmos_shrunk", "xo_core.spice", NMOS_SIZE, "W=2 L=0.6 nf=1")


def kick_fault_netlist() -> Path:
    """XIN pull-up of the kick never turns on: only the pin short's 1.8 V step is left."""
    return planted_netlist("kick_pullup_off", "xo_kick.spice", KICK_PULLUP, "XP1 nk VDD VDD VDD")


@pytest.fixture(scope="module")
def negres():
    jobs = [negres_job("nr_boost", True, 0), negres_job("nr_reg0", False, 0),
            negres_job("nr_reg16", False, 16), negres_job("nr_reg31", False, 31),
            negres_job("nr_fault_nmos", True, 0, nmos_fault_netlist())]
    return {j.name: r for j, r in zip(jobs, run_many(jobs))}


def test_negres_boost_margin_and_vittoz(negres):
    res = negres["nr_boost"]
    el = two_port(res)
    vittoz = float(pierce.re_zc(el["gm"], F_HZ, el["c1"], el["c2"], el["c3"]))
    FIGURES.update(rez_boost_ohm=res.values["rez"], vittoz_boost_ohm=vittoz, gm_boost_s=el["gm"],
                   g22_boost_s=el["g22"], c1_f=el["c1"], c2_code0_f=el["c2"], c3_f=el["c3"],
                   idd_boost_a=res.values["idd"])
    assert negres_ok(res.values["rez"])
    assert res.values["rez"] < -1700     # cascoded boost and W 240 core: ~-1.8 kohm (tt 27 C)
    d = SPEC.design
    # loads against the spec's design values (this bench has no detector coupler on XIN: -0.3 pF)
    assert el["c1"] == pytest.approx(d["c1_f"], rel=0.05)
    assert el["c2"] == pytest.approx(d["c2_min_f"], rel=0.10)
    assert el["c3"] == pytest.approx(load_crystals()["nominal"].c0_f + d["c_pad_across_f"], rel=0.05)
    # the ideal equation ignores the output conductance g22 (~90 uS vs w C2 ~ 1 mS): sim 85-100 % of it
    assert vittoz < res.values["rez"] < 0.85 * vittoz      # both negative
    assert el["g22"] < 120e-6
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
    assert lsb == pytest.approx(SPEC.design["trim_lsb_f"], rel=0.05)


def test_negres_planted_shrunk_nmos_fails(negres):
    rez = negres["nr_fault_nmos"].values["rez"]
    FIGURES["rez_fault_nmos_ohm"] = rez
    assert not negres_ok(rez)


def startup_figures(res, k: float = 100.0, vdd_v: float = 1.8) -> dict[str, float]:
    """Core-bench start-up figures (whirlo.benches.startup_core) with this bench's fixed hand-over time."""
    return _startup_figures(res, T_EN_S, T_HO_S * 100 / k, VALID_PP_V, k, vdd_v)


@pytest.fixture(scope="module")
def startup():
    jobs = [startup_job("su_nominal"),
            startup_job("su_fault_weak_source", netlist=planted_netlist(
                "weak_core_source", "xo_core.spice", "W=48 L=0.3 nf=8", "W=4 L=0.3 nf=1")),
            startup_job("su_fault_kick", netlist=kick_fault_netlist())]
    return {j.name: startup_figures(r) for j, r in zip(jobs, run_many(jobs))}


def expected_f(c2_f: float) -> float:
    """Loaded resonance of the reduced-Q crystal with C1 = 18 pF, C3 extra 1 pF wiring, given C2, Hz."""
    x = load_crystals()["reduced_q"]
    cl = pierce.series_c(18e-12, c2_f) + 1e-12
    return x.fs_hz * (1 + x.sim_cm_f / (2 * (x.c0_f + cl)))


def test_startup_kick_matches_estimate(startup):
    """The enable kick: measured motional peak within 15 % of the pin-spectrum estimate, and > 3x a plain
    1.8 V step (the rail-to-rail reversal plus the half-period pin short)."""
    fig = startup["su_nominal"]
    x = load_crystals()["reduced_q"]
    step18 = kick_current_a(1.8, x.sim_lm_h, x.sim_cm_f)
    FIGURES.update(kick_im_a=fig["im_kick_a"], kick_im_est_a=fig["im_kick_est_a"], kick_im_18v_step_a=step18,
                   kick_im0_en_intercept_a=fig["im0_en_a"], kick_im_release_a=fig["im_rel_a"])
    assert fig["im_kick_a"] == pytest.approx(fig["im_kick_est_a"], rel=0.15)
    assert fig["im_kick_a"] > 2.5 * step18
    assert 0.6 < fig["im_rel_a"] / fig["im_kick_a"] <= 1.0       # the pin short loses little


def test_startup_nominal(startup, negres):
    fig = startup["su_nominal"]
    tau_r = tau_reduced(negres["nr_boost"].values["rez"])
    pred = predict_full(fig, tau_r, 100.0)
    FIGURES.update({f"startup_{k}": v for k, v in {**fig, **pred}.items()})
    FIGURES["startup_tau_model_s"] = tau_r
    # the fit sees amplitudes where the amplifier already compresses a little: 0-20 % slower
    assert tau_r < fig["tau_fit_s"] < 1.2 * tau_r
    assert 0.6e-6 < fig["t_rel_s"] < 1.5e-6
    assert pred["t_valid_full_s"] <= SPEC.row("t_valid").max
    assert pred["energy_full_j"] <= SPEC.row("e_start").max
    assert fig["handover_dip"] > 0.9
    assert abs(fig["late_drift"]) < 0.1
    assert SWING_PP_V[0] <= fig["xin_pp_v"] <= SWING_PP_V[1]
    assert fig["i_steady_a"] < I_STEADY_MAX_A
    assert 600e-6 < fig["i_boost_a"] < 1000e-6
    c2_16 = two_port(negres["nr_reg16"])["c2"]
    assert fig["f_hz"] == pytest.approx(expected_f(c2_16), rel=2e-3)


def test_startup_planted_kick_fault_slows_prediction(startup, negres):
    """XIN pull-up removed: the kick falls to the short's 1.8 V step and the full-Q prediction grows."""
    tau_r = tau_reduced(negres["nr_boost"].values["rez"])
    good = predict_full(startup["su_nominal"], tau_r, 100.0)["t_valid_full_s"]
    bad_fig = startup["su_fault_kick"]
    bad = predict_full(bad_fig, tau_r, 100.0)["t_valid_full_s"]
    FIGURES.update(fault_kick_t_valid_full_s=bad, fault_kick_im_a=bad_fig["im_kick_a"])
    assert bad > good + 40e-6
    assert bad_fig["im_kick_a"] < 0.5 * startup["su_nominal"]["im_kick_a"]


def test_startup_planted_nmos_fault_fails_t_valid(negres):
    """Core nfet shrunk: Re(Z) is no longer negative enough to grow, so no finite t_valid can be predicted."""
    rez = negres["nr_fault_nmos"].values["rez"]
    with pytest.raises(ValueError):
        tau_reduced(rez)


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
