"""RMS detector (netlist/rms_det.spice + ptat_bias, bench/tb_detector.spice) against its laws.

Checked over tt/ss/ff x -40/27/125 C: the DC shift follows n*UT*ln(I0(A/(n*UT))) within 1.5 mV (n fitted
per run, 1.2 < n < 2.2), its small-signal end follows the square law of the ideal RMS, the amplitude the
replica-referenced loop holds (DET = REF) is inside 0.4-0.8 Vpp at XIN and spreads < 1.15x, and the
clock-valid threshold (DET = REFV) sits at 0.25-0.45 Vpp, below the regulated swing.
Figures go to build/results/detector_figures.json.
"""
from __future__ import annotations

import json

import numpy as np
import pytest

from whirlo import detector as d
from whirlo.faults_detector import faulted_netlist
from whirlo.pdk import build_dir, repo_root
from whirlo.sim import Job, run, run_many

BENCH = repo_root() / "bench" / "tb_detector.spice"
AMPS_V = d.TB_AMPS_V                      # XIN peak per step of the bench
CASES = [(c, t) for c in ("tt", "ss", "ff") for t in (-40.0, 27.0, 125.0)]
SWING_PP_V = (0.4, 0.8)
VALID_PP_V = (0.25, 0.45)
BESSEL_TOL_V = 1.5e-3
SPREAD_MAX = 1.15


curves = d.tb_curves


def figures(temp_c: float, c: dict[str, np.ndarray]) -> dict[str, float]:
    """Regulated/valid Vpp, coupling ratio, fitted n and worst Bessel-law error for one run."""
    shift = c["det"][0] - c["det"]
    n = d.fit_n(c["ag"], shift, temp_c)
    err = np.max(np.abs(d.bessel_shift(c["ag"], n, temp_c) - shift))
    return {"reg_vpp": d.regulated_vpp(AMPS_V, c["det"], c["ref"]),
            "valid_vpp": d.valid_vpp(AMPS_V, c["det"], c["refv"]),
            "a_cp": float(c["ag"][-1] / AMPS_V[-1]), "n": n, "bessel_err_v": float(err)}


@pytest.fixture(scope="module")
def results():
    """Run tb_detector over corners x temperatures; return {(corner, temp): (curves, figures)}."""
    jobs = [Job(BENCH, corner=c, temp_c=t) for c, t in CASES]
    out = {}
    for case, res in zip(CASES, run_many(jobs)):
        cur = curves(res.values)
        out[case] = (cur, figures(case[1], cur))
    path = build_dir("results") / "detector_figures.json"
    path.write_text(json.dumps({f"{c}_{t:g}C": f for (c, t), (_, f) in out.items()}, indent=1))
    return out


def test_follows_bessel_law(results):
    for case, (_, fig) in results.items():
        assert 1.2 < fig["n"] < 2.2, (case, fig)
        assert fig["bessel_err_v"] < BESSEL_TOL_V, (case, fig)


def test_small_signal_is_square_law_of_rms(results):
    """At A_gate ~ 16 mV the shift is (q/2nkT) * v_rms^2 (thesis eq. 3.15) within 15 %."""
    for case, (cur, fig) in results.items():
        shift = cur["det"][0] - cur["det"][1]
        ideal = d.ideal_rms(cur["ag"][1]) ** 2 / (2 * fig["n"] * d.thermal_voltage(case[1]))
        assert abs(shift / ideal - 1) < 0.15, (case, shift, ideal)


def test_coupling_ratio(results):
    for case, (_, fig) in results.items():
        assert 0.28 < fig["a_cp"] < 0.36, (case, fig)


def test_regulated_amplitude_window(results):
    regs = [fig["reg_vpp"] for _, fig in results.values()]
    for case, (_, fig) in results.items():
        assert SWING_PP_V[0] < fig["reg_vpp"] < SWING_PP_V[1], (case, fig)
        assert VALID_PP_V[0] < fig["valid_vpp"] < min(VALID_PP_V[1], fig["reg_vpp"] - 0.1), (case, fig)
    assert max(regs) / min(regs) < SPREAD_MAX, regs


def test_fault_open_diode_is_caught():
    """Sensing diode's drain opened: no DC shift, DET never reaches REF or REFV (no regulation, no valid)."""
    folder = faulted_netlist("det_open_diode", "rms_det", "XM1 G1 G1 VS VSS", "XM1 NC1 G1 VS VSS")
    res = run(Job(BENCH, params=(("NETLIST", folder),), name="tb_detector_fault_open"))
    cur = curves(res.values)
    fig = figures(27.0, cur)
    assert not SWING_PP_V[0] < fig["reg_vpp"] < SWING_PP_V[1], fig
    assert not VALID_PP_V[0] < fig["valid_vpp"] < VALID_PP_V[1], fig


def test_fault_ptat_offset_is_caught():
    """Pnp (CTAT) reference replaced by a plain resistor: the tap goes PTAT and the spread bound must fail."""
    folder = faulted_netlist("det_ptat_tap", "rms_det", "XQE VSS VSS VE sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1",
                             "XQE VE VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=48")
    jobs = [Job(BENCH, temp_c=t, params=(("NETLIST", folder),), name=f"tb_detector_fault_ptat_{t:g}")
            for t in (-40.0, 125.0)]
    regs = [figures(t, curves(r.values))["reg_vpp"] for t, r in zip((-40.0, 125.0), run_many(jobs))]
    assert not (max(regs) / min(regs) < SPREAD_MAX and all(SWING_PP_V[0] < r < SWING_PP_V[1] for r in regs)), regs
