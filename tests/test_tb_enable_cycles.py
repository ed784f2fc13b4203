"""tb_enable_cycles flow bench (whirlo/benches/tb_enable_cycles.py) at tt/27C/1.80V, short form: the top cell
(reduced-Q crystal) through the bench's first two enable/disable cycles, the second restarting on a crystal
still ringing (the flow, `make sim`/`make corners`, runs all five; ~75 us of the top cell is too long for
`make test`). VALID asserts in each cycle, stays high until EN falls and deasserts within the t_valid_off
row; the disabled current meets i_leak_dis (limits from spec/spec.toml).
Planted faults (netlist copies in build/faults/, short runs):
  * valid's output NOR no longer gated by RUNB (netlist/valid.spice "XNR O3 RUNB" -> "XNR O3 VSS"): VALID
    then falls only when the powered-down comparator drifts, so t_valid_off fails (one cycle);
  * rms_sense's bias pfet gate on VSS instead of PBIAS (not powered down): i_leak_dis fails (op only, with
    a 1 us token cycle).
The per-cycle measurement is checked on synthetic EN/VALID waveforms (lock-up, chatter, slow deassert)."""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest

from whirlo.benches import Context
from whirlo.benches import tb_enable_cycles as ec
from whirlo.benches.common import planted_netlist
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import SimError, run_many
from whirlo.spec import load_spec

SPEC = load_spec()
UNGATED = ("valid.spice", "XNR O3 RUNB VALID", "XNR O3 VSS VALID")
LEAKY = ("rms_sense.spice", "XB1 G1 PBIAS VDD VDD", "XB1 G1 VSS VDD VDD")
SHORT = {"nominal": (ec.T_ON_S, ec.OFF_TIMES_S[:2]),      # (on_s, off_s) of each run
         "ungated": (ec.T_ON_S, (3e-6,)), "leaky": (1e-6, (1e-6,))}


@pytest.fixture(scope="module")
def runs():
    """{case: (ctx, result, figures)}: nominal two cycles and the two short fault runs, in parallel."""
    corner = load_set("typ")[0]
    cases = {"nominal": (repo_root() / "netlist", *SHORT["nominal"]),
             "ungated": (planted_netlist("tbec_ungated", *UNGATED), *SHORT["ungated"]),
             "leaky": (planted_netlist("tbec_leaky", *LEAKY), *SHORT["leaky"])}
    ctxs = {k: Context(corner, folder, "schematic" if k == "nominal" else "fault")
            for k, (folder, _, _) in cases.items()}
    jobs = [replace(ec.jobs(ctxs[k], on, off)[0], name=f"test_tbec_{k}") for k, (_, on, off) in cases.items()]
    out = {}
    for (k, (_, on, off)), res in zip(cases.items(), run_many(jobs)):
        out[k] = (ctxs[k], res, ec.figures(ctxs[k], res, on, off))
    return out


def test_rows_pass_at_tt(runs):
    _, _, fig = runs["nominal"]
    for row in ec.ROWS:
        assert SPEC.row(row).passes(fig[row]), (row, fig[row])


def test_every_cycle_asserts_and_holds(runs):
    _, _, fig = runs["nominal"]
    assert len(fig["cycles"]) == len(SHORT["nominal"][1])
    assert len(ec.OFF_TIMES_S) >= 5
    for c in fig["cycles"]:
        assert c["t_assert_s"] < ec.T_ON_S and c["stays_high"] and c["valid_low_at_next"], c


def test_fault_ungated_valid_fails_t_valid_off(runs):
    _, _, fig = runs["ungated"]
    assert not SPEC.row("t_valid_off").passes(fig["t_valid_off"]), fig


def test_fault_bias_not_powered_down_fails_leakage(runs):
    _, _, fig = runs["leaky"]
    assert not SPEC.row("i_leak_dis").passes(fig["i_leak_dis"]), fig["i_leak_dis"]


def _waves(valid_edges, cycles, vdd=1.8, dt=1e-9):
    """Synthetic EN and VALID (V) on a 1 ns grid: EN from the cycles, VALID high on the given spans."""
    t_end = cycles[-1][2]
    t = np.arange(0, t_end + dt, dt)
    en = np.zeros_like(t)
    for rise, fall, _ in cycles:
        en[(t >= rise + ec.T_EDGE_S) & (t < fall)] = vdd
    valid = np.zeros_like(t)
    for a, b in valid_edges:
        valid[(t >= a) & (t < b)] = vdd
    return t, en, valid


CYC = [(0.1e-6, 5.1e-6, 6.1e-6), (6.1e-6, 11.1e-6, 12.1e-6)]


def test_cycle_figures_clean():
    t, en, valid = _waves([(2.1e-6, 5.1e-6 + 30e-9), (8.1e-6, 11.1e-6 + 50e-9)], CYC)
    per = ec.cycle_figures(t, en, valid, 1.8, CYC)
    # edges are 1 ns samples: crossings land within 2 ns
    assert [c["t_assert_s"] for c in per] == pytest.approx([2.0e-6, 2.0e-6], abs=2e-9)
    assert [c["t_off_s"] for c in per] == pytest.approx([30e-9, 50e-9], abs=2e-9)
    assert all(c["stays_high"] and c["valid_low_at_next"] for c in per)


def test_cycle_figures_lockup_chatter_and_slow_deassert():
    # second cycle never asserts (lock-up): t_off nan
    t, en, valid = _waves([(2.1e-6, 5.1e-6 + 30e-9)], CYC)
    per = ec.cycle_figures(t, en, valid, 1.8, CYC)
    assert math.isnan(per[1]["t_assert_s"]) and math.isnan(per[1]["t_off_s"])
    # chatter: VALID drops and returns while EN is high
    t, en, valid = _waves([(2.1e-6, 3e-6), (3.2e-6, 5.1e-6 + 30e-9), (8.1e-6, 11.1e-6 + 30e-9)], CYC)
    assert not ec.cycle_figures(t, en, valid, 1.8, CYC)[0]["stays_high"]
    # slow deassert: 2 us after EN falls (beyond the off time: no fall in the cycle -> nan)
    t, en, valid = _waves([(2.1e-6, 5.1e-6 + 0.4e-6), (8.1e-6, 12.1e-6)], CYC)
    per = ec.cycle_figures(t, en, valid, 1.8, CYC)
    assert per[0]["t_off_s"] == pytest.approx(0.4e-6, abs=2e-9)
    assert math.isnan(per[1]["t_off_s"])


def test_cycle_figures_coarse_steps_around_the_en_edge():
    """ss/125C run: EN's and VALID's VDD/2 crossings fall between the same two solver samples (0.28 ns
    apart); the deassert must still be found (a window cut at EN's crossing lost it: t_off was nan)."""
    cyc = [(0.1e-6, 2.1e-6, 3.1e-6)]
    t = np.array([0, 0.1e-6, 0.101e-6, 1.0e-6, 2.1e-6, 2.10045e-6, 2.10072e-6, 2.101e-6, 3.1e-6])
    en = np.array([0, 0, 1.62, 1.62, 1.62, 0.895, 0.448, 0, 0])
    valid = np.array([0, 0, 0, 1.62, 1.62, 1.62, 0.474, -0.08, 0])
    c = ec.cycle_figures(t, en, valid, 1.62, cyc)[0]
    assert c["stays_high"]
    assert 0 < c["t_off_s"] < 1e-9


def test_schedule_and_pwl():
    cycles, t_stop = ec.schedule(10e-6, (2e-6, 3e-6))
    assert cycles == [pytest.approx((0.1e-6, 10.1e-6, 12.1e-6)), pytest.approx((12.1e-6, 22.1e-6, 25.1e-6))]
    assert t_stop == pytest.approx(25.1e-6)
    pts = np.array(ec.enpwl(cycles, 1.8).split(), dtype=float)
    tt, vv = pts[0::2], pts[1::2]
    assert np.all(np.diff(tt) >= 0)
    assert np.interp(5e-6, tt, vv) == pytest.approx(1.8) and np.interp(11e-6, tt, vv) == pytest.approx(0)


def test_false_disabled_operating_point_is_an_error(runs):
    _, res, _ = runs["leaky"]
    bad = replace(res, values={**res.values, "vxin_off": 2.6})
    with pytest.raises(SimError, match="vxin_off"):
        ec.check_op(bad, 1.8)


def test_rows_emit_leakage_at_27c_only(monkeypatch):
    monkeypatch.setattr(ec, "figures", lambda ctx, res: {"t_valid_off": 3e-10, "i_leak_dis": 3e-9,
                                                          "valid_cycle_faults": 0.0})
    for corner, want in ((load_set("ci")[0], {"t_valid_off", "valid_cycle_faults", "i_leak_dis"}),
                         (load_set("ci")[1], {"t_valid_off", "valid_cycle_faults"})):
        meas = ec.rows(Context(corner, repo_root() / "netlist"), [None])
        assert {m.row for m in meas} == want
        assert all(m.corner == corner.label for m in meas)
