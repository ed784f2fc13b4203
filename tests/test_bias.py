"""PTAT bias (netlist/ptat_bias.spice, bench/tb_bias.spice): start-up, PTAT unit current, leakage.

Limits: disabled leakage < 50 nA for the whole oscillator (design decisions), of which this cell may take
at most 1 nA; unit current PTAT (ratio 125 C / -40 C within 1.3..2.0, absolute T ratio is 1.71);
unit 0.12-0.35 uA over corners, supply 1.62-1.98 V; start within 2 us of EN.
"""
from __future__ import annotations

import pytest

from whirlo.faults_detector import faulted_netlist
from whirlo.pdk import repo_root
from whirlo.sim import Job, run, run_many

BENCH = repo_root() / "bench" / "tb_bias.spice"
CASES = [(c, t, v) for c in ("tt", "ss", "ff") for t in (-40.0, 27.0, 125.0) for v in (1.62, 1.98)]
IU_RANGE_A = (0.12e-6, 0.35e-6)
IOFF_MAX_A = 1e-9
TSTART_MAX_S = 2e-6


@pytest.fixture(scope="module")
def results():
    """Run tb_bias over corners x temperature x supply; return {(corner, temp, vdd): values}."""
    jobs = [Job(BENCH, corner=c, temp_c=t, vdd_v=v) for c, t, v in CASES]
    return {case: r.values for case, r in zip(CASES, run_many(jobs))}


def test_unit_current_in_range(results):
    for case, val in results.items():
        assert IU_RANGE_A[0] < val["iu_p"] < IU_RANGE_A[1], (case, val)
        assert abs(val["iu_n"] / val["iu_p"] - 1) < 0.05, (case, val)


def test_unit_current_is_ptat(results):
    for corner in ("tt", "ss", "ff"):
        ratio = results[(corner, 125.0, 1.62)]["iu_p"] / results[(corner, -40.0, 1.62)]["iu_p"]
        assert 1.3 < ratio < 2.0, (corner, ratio)


def test_starts_and_leaks_little(results):
    for case, val in results.items():
        assert 0 < val["tstart"] < TSTART_MAX_S, (case, val)
        assert abs(val["ioff"]) < IOFF_MAX_A, (case, val)


def test_fault_no_startup_is_caught():
    """Start-up device gate tied off: the cell must stay dead from EN, and the bounds above must fail."""
    folder = faulted_netlist("bias_no_startup", "ptat_bias", "XMS3 PBIAS Y VSS", "XMS3 PBIAS VSS VSS")
    val = run(Job(BENCH, params=(("NETLIST", folder),), name="tb_bias_fault_nostart")).values
    assert not IU_RANGE_A[0] < val["iu_p"] < IU_RANGE_A[1], val


def test_fault_leaky_power_down_is_caught():
    """Footer switch shorted: the wide lvt N2 leaks while disabled; the leakage bound must fail at ff 125 C."""
    folder = faulted_netlist("bias_leaky", "ptat_bias", "XF R1B EN VSS", "XF R1B VDD VSS")
    val = run(Job(BENCH, corner="ff", temp_c=125.0, vdd_v=1.98, params=(("NETLIST", folder),),
                  name="tb_bias_fault_leak")).values
    assert abs(val["ioff"]) > IOFF_MAX_A, val
