"""Core benches: negative resistance (tb_negres) and the full-Q chirp injection and hand-over (tb_startup_core),
with planted faults (core nfet shrunk; chirp disabled).

Figures are written to build/results/core_figures.json. Limits: start-up |Re Z| >= 5 x 70 ohm (max-ESR
crystal, production margin, REFERENCE.md 2); chirp range, rate and end time against spec/spec.toml [design];
injected current against whirlo/chirp.py. Bench placeholders are documented in each deck's header.
The two 45 us full-Q core runs go in parallel (~10 min on a loaded 2-core share).
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from whirlo import pierce
from whirlo.crystal import load_crystals
from whirlo.pdk import build_dir, repo_root
from whirlo import measure as m
from whirlo.envelope import kick_current_a
from whirlo.sim import Job, run_many
from whirlo.spec import load_spec
from whirlo.benches.common import gates, planted_netlist
from whirlo.benches.common import two_port as _two_port
from whirlo.benches import core_startup as cs
from whirlo.benches.core_startup import E2, T_EN_S
from whirlo.benches.startup_core import (GROWTH_SKIP_S, MOTIONAL, chirp_figures, growth_figures,
                                         handover_s, tau_small_signal_s)
from whirlo.benches.tb_negres import I_BST_A, I_REG_A

F_HZ = 16e6
ESR_MAX_OHM = load_crystals()[load_spec().design["crystal_worst"]].rm_ohm
MARGIN = load_spec().row("rn_start_x_esr").min   # |Re Z| >= this x max ESR at start-up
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


def two_port(res) -> dict[str, float]:
    """Pierce elements at 16 MHz (see whirlo.benches.common.two_port)."""
    return _two_port(res, F_HZ)


def negres_ok(rez_ohm: float) -> bool:
    """Start-up margin: Re(Z) at 16 MHz at least MARGIN x max ESR negative."""
    return rez_ohm <= -MARGIN * ESR_MAX_OHM


NMOS_SIZE = "W=240 L=0.6 nf=48"      # core nfet as drawn in netlist/xo_core.spice (planted faults replace it)


def nmos_fault_netlist() -> Path:
    """Core nfet shrunk 120x (W 2 um): the start-up margin must be lost."""
    return planted_netlist("nmos_shrunk", "xo_core.spice", NMOS_SIZE, "W=2 L=0.6 nf=1")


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


CHIRP_OFF = ("xo_chirp.spice", "XCH ENB E1 CHIRP VDD VSS lg_nor2_ll", "XCH VDD E1 CHIRP VDD VSS lg_nor2_ll")


def chirp_off_netlist() -> Path:
    """Chirp never enabled (CHIRP = NOR(VDD, E1) stays low): no injection, only the hand-over short."""
    return planted_netlist("chirp_off", *CHIRP_OFF)


@pytest.fixture(scope="module")
def startup():
    jobs = [cs.job("su_nominal"), cs.job("su_fault_chirp_off", netlist=chirp_off_netlist())]
    return dict(zip(("nominal", "chirp_off"), run_many(jobs)))


@pytest.fixture(scope="module")
def chirp_fig(startup):
    fig = chirp_figures(startup["nominal"], T_EN_S, 1.8, E2)
    fig.update(growth_figures(startup["nominal"], fig["t_rel_s"], T_EN_S))
    FIGURES.update({f"chirp_{k}": v for k, v in fig.items()})
    return fig


def test_chirp_sweep_covers_fs(chirp_fig):
    """The sweep passes the crystal's fs with margin on both sides, at about the design rate and end time."""
    fs = load_crystals()["nominal"].fs_hz
    assert chirp_fig["f_min_hz"] < 0.8 * fs and chirp_fig["f_max_hz"] > 1.1 * fs
    assert chirp_fig["rate_hz_per_s"] == pytest.approx(SPEC.design["chirp_rate_hz_per_s"], rel=0.3)
    assert chirp_fig["t_end_s"] == pytest.approx(SPEC.design["chirp_t_end_s"], rel=0.2)
    assert 0 < chirp_fig["t_rel_s"] - chirp_fig["t_end_s"] < 2 * SPEC.design["chirp_t_short_s"]


def test_chirp_injection_matches_model(chirp_fig):
    """Injected motional current: 80-110 % of V1/(2 Lm)/sqrt(r) at the measured rate (the pin edges take a
    few ns, so the fundamental is a little under (4/pi) VDD), and > 100x the former enable kick."""
    im, model = chirp_fig["im_chirp_a"], chirp_fig["im_model_a"]
    assert 0.8 * model < im < 1.1 * model
    assert im > 100 * kick_current_a(1.2, load_crystals()["nominal"].lm_h, load_crystals()["nominal"].cm_f)


def test_handover_grows_at_small_signal_tau(chirp_fig, negres):
    """After the pin short opens the oscillation grows at once, at the boost point's small-signal tau
    (tb_negres Re(Z), full-Q crystal) within +30 %, and keeps what was injected (no loss at the hand-over)."""
    tau = tau_small_signal_s(negres["nr_boost"].values["rez"])
    FIGURES["startup_tau_model_s"] = tau
    assert tau < chirp_fig["tau_fit_s"] < 1.3 * tau
    assert chirp_fig["im_rel_a"] > 0.8 * chirp_fig["im_chirp_a"]


def test_planted_chirp_off_injects_nothing(startup, chirp_fig):
    """Chirp disabled: XIN never toggles (the sweep measurement refuses it) and the motional current before
    the release is < 2 % of the nominal injection."""
    res = startup["chirp_off"]
    with pytest.raises(ValueError, match="not toggling"):
        chirp_figures(res, T_EN_S, 1.8, E2)
    t = res.vec("tran", "time")
    t_rel = handover_s(res, E2, 1.8, T_EN_S)
    im = m.peak_to_peak(t, res.vec("tran", MOTIONAL), t0=t_rel - 1e-6, t1=t_rel) / 2
    FIGURES["fault_chirp_off_im_a"] = im
    assert im < 0.02 * chirp_fig["im_chirp_a"]


def test_t_valid_predicted_from_the_core_run_meets_the_row(chirp_fig):
    """The row t_valid (limit from the spec) predicted from the core run's release, fitted growth and injected
    current, times TOP_OVER_CORE for what the core run leaves out (whirlo/benches/core_startup.py); the whole
    top measures it directly in tests/slow_tb_startup.py."""
    t = cs.t_valid_predicted_s(chirp_fig["t_rel_s"], chirp_fig["tau_fit_s"], chirp_fig["im_rel_a"])
    FIGURES["t_valid_predicted_s"] = t
    assert SPEC.row("t_valid").passes(t * cs.TOP_OVER_CORE), t


def test_planted_chirp_off_fails_the_t_valid_prediction(startup, chirp_fig):
    """Chirp disabled: growth from what is left at the release (the pin short's kick) at the same tau takes the
    prediction past the row's limit."""
    res = startup["chirp_off"]
    t = res.vec("tran", "time")
    t_rel = handover_s(res, E2, 1.8, T_EN_S)
    im = m.peak_to_peak(t, res.vec("tran", MOTIONAL), t0=t_rel, t1=t_rel + GROWTH_SKIP_S) / 2
    pred = cs.t_valid_predicted_s(t_rel, chirp_fig["tau_fit_s"], im)
    FIGURES["fault_chirp_off_t_valid_predicted_s"] = pred
    assert not SPEC.row("t_valid").passes(pred), pred


def test_startup_planted_nmos_fault_fails_t_valid(negres):
    """Core nfet shrunk: Re(Z) no longer overcomes Rm, so there is no growth time constant at all."""
    rez = negres["nr_fault_nmos"].values["rez"]
    with pytest.raises(ValueError):
        tau_small_signal_s(rez)


def test_zz_write_figures():
    """Write the measured figures (runs last in this module)."""
    path = build_dir("results") / "core_figures.json"
    path.write_text(json.dumps(FIGURES, indent=1, sort_keys=True))
    assert FIGURES
