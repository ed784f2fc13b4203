"""tb_enable_cycles, long form (run by `make sim-benches`, not in `make test`: each cycle of the whole top with
the chirp costs ~15-20 CPU-min at ~20 CPU-s per simulated us, past the CI budget): the top cell (reduced-Q
crystal) through the bench's first two enable/disable cycles at tt/27C/1.80V, the second restarting on a
crystal still ringing (the flow, `make sim`/`make corners`, runs all five). Each cycle holds EN high
T_ON_S = 55 us: at q 100 the chirp sweeps ~25 us and VALID comes from the chirp cell's fallback timer at
~40-45 us. VALID asserts in each cycle, stays high until EN falls and deasserts within the t_valid_off row;
the disabled current meets i_leak_dis (limits from spec/spec.toml).
Planted faults (netlist copies in build/faults/, short runs):
  * valid's output NOR no longer gated by RUNB (netlist/valid.spice "XNR O3 RUNB" -> "XNR O3 VSS"): VALID
    then falls only when the powered-down comparator drifts, so t_valid_off fails (one cycle);
  * rms_sense's bias pfet gate on VSS instead of PBIAS (not powered down): i_leak_dis fails (op only, with
    a 1 us token cycle). (tests/test_tb_enable_cycles.py runs this one and the clean disabled op in CI.)"""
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


