"""Squarer (netlist/squarer.spice, bench/tb_squarer.spice): XOUT sine -> CLK.

Over the ci corners plus ff/125C/1.98V and ss/-40C/1.62V, at XOUT 0.4/0.6/0.8 Vpp (DC 0.6 V) and 0.4 Vpp at
DC 0.5 and 0.8 V: CLK duty inside the duty_pct row (45-55 %) and within 2 % of 50 % (design target), 10-90 %
edges < 2 ns into 50 fF, squarer supply current < 15 uA at tt and < 100 uA at every corner, and CLK low
while EN is low although XOUT swings. Planted faults: self-bias from the stage-1 output instead of the trip
replica (duty fails), a weak output pull-up (duty and edges fail).
"""
from __future__ import annotations

import numpy as np
import pytest

from whirlo import measure as m
from whirlo.corners import load_set
from whirlo.faults_detector import faulted_netlist
from whirlo.pdk import repo_root
from whirlo.sim import Job, run_many
from whirlo.spec import load_spec

BENCH = repo_root() / "bench" / "tb_squarer.spice"
EXTRA = [("ff", 125.0, 1.98), ("ss", -40.0, 1.62)]
# (label, start s, end s) of each bench segment's read window (bench/tb_squarer.spice header)
SEGMENTS = [("0.4Vpp_0.6V", 1.5e-6, 2.5e-6), ("0.6Vpp_0.6V", 3.0e-6, 4.0e-6), ("0.8Vpp_0.6V", 4.5e-6, 5.5e-6),
            ("0.4Vpp_0.5V", 6.5e-6, 7.5e-6), ("0.4Vpp_0.8V", 8.5e-6, 9.5e-6)]
T_EN_S = 0.5e-6
TARGET_TOL_PCT = 2.0       # design target 50 +/- 2 %
EDGE_MAX_S = 2e-9          # 10-90 % into 50 fF
I_MAX_TT_A = 15e-6         # squarer budget at 16 MHz, tt 27 C 1.8 V, worst segment (0.4 Vpp): 11.5 uA measured
I_MAX_A = 100e-6           # any of the five corners: ff 125 C 1.98 V is the worst (76 uA measured; the crossover
                           # current of self-biased stages rises ~6x there)
OFF_MAX_V = 0.05           # CLK while EN low


def duty_limits() -> tuple[float, float]:
    """(min, max) of the duty_pct row in %, from spec/spec.toml."""
    row = load_spec().row("duty_pct")
    return row.min, row.max


def edge_times(t, y, vdd: float, t0: float, t1: float) -> tuple[float, float]:
    """Worst 10-90 % rise and 90-10 % fall times (s) of a logic waveform in the window t0..t1."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    rises, falls = [], []
    for a in m.crossings(t, y, lo, rising=True, t0=t0, t1=t1):
        b = m.crossings(t, y, hi, rising=True, t0=a, t1=t1)
        if len(b):
            rises.append(b[0] - a)
    for a in m.crossings(t, y, hi, rising=False, t0=t0, t1=t1):
        b = m.crossings(t, y, lo, rising=False, t0=a, t1=t1)
        if len(b):
            falls.append(b[0] - a)
    if not rises or not falls:
        raise ValueError("no complete rising or falling edge in the window")
    return float(max(rises)), float(max(falls))


def _or(fn, fallback):
    """fn() or `fallback` when the waveform does not hold the figure (ValueError): a failing value."""
    try:
        return fn()
    except ValueError:
        return fallback


def figures(res, vdd: float) -> dict[str, float]:
    """Duty (%) per segment, worst edges (s), worst segment mean current (A), CLK max while EN low (V).

    A segment without a usable clock gives duty NaN and edges inf, which every bound rejects.
    """
    t, clk, idd = res.vec("sq", "time"), res.vec("sq", "v(clk)"), -res.vec("sq", "i(vdds)")
    fig = {f"duty_{lab}": _or(lambda: 100 * m.duty_cycle(t, clk, a, b, level=vdd / 2), float("nan"))
           for lab, a, b in SEGMENTS}
    edges = [_or(lambda: edge_times(t, clk, vdd, a, b), (np.inf, np.inf)) for _, a, b in SEGMENTS]
    fig["rise_s"] = max(e[0] for e in edges)
    fig["fall_s"] = max(e[1] for e in edges)
    fig["i_a"] = max(m.mean(t, idd, a, b) for _, a, b in SEGMENTS)
    fig["clk_off_v"] = float(np.max(clk[t < T_EN_S]))
    return fig


def corner_jobs(netlist=None, tag="") -> list[Job]:
    """One job per corner (ci set + EXTRA), optionally on a faulted netlist folder."""
    pts = [(c.process, c.temp_c, c.vdd_v) for c in load_set("ci")] + EXTRA
    par = (("NETLIST", netlist),) if netlist else ()
    return [Job(BENCH, corner=p, temp_c=t, vdd_v=v, params=par, name=f"tb_squarer{tag}_{p}_{t:g}C_{v:g}V")
            for p, t, v in pts]


@pytest.fixture(scope="module")
def results():
    """{(corner, temp, vdd): figures} over the five corners."""
    jobs = corner_jobs()
    return {(j.corner, j.temp_c, j.vdd_v): figures(r, j.vdd_v) for j, r in zip(jobs, run_many(jobs))}


def test_edge_times_on_synthetic_trapezoid():
    t = np.linspace(0, 100e-9, 10001)
    y = np.clip((np.mod(t, 50e-9) - 5e-9) / 1e-9, 0, 1) - np.clip((np.mod(t, 50e-9) - 30e-9) / 2e-9, 0, 1)
    rise, fall = edge_times(t, y, 1.0, 0, 100e-9)
    assert rise == pytest.approx(0.8e-9, rel=1e-3) and fall == pytest.approx(1.6e-9, rel=1e-3)


def test_duty_cycle(results):
    lo, hi = duty_limits()
    for case, fig in results.items():
        for lab, _, _ in SEGMENTS:
            duty = fig[f"duty_{lab}"]
            assert lo < duty < hi and abs(duty - 50) < TARGET_TOL_PCT, (case, lab, duty)


def test_edges_current_and_enable(results):
    for case, fig in results.items():
        assert 0 < fig["rise_s"] < EDGE_MAX_S and 0 < fig["fall_s"] < EDGE_MAX_S, (case, fig)
        assert 0 < fig["i_a"] < (I_MAX_TT_A if case[0] == "tt" else I_MAX_A), (case, fig)
        assert fig["clk_off_v"] < OFF_MAX_V, (case, fig)


def _faulted(name: str, old: str, new: str) -> dict[str, float]:
    folder = faulted_netlist(name, "squarer", old, new)
    job = corner_jobs(folder, "_" + name)[0]
    return figures(run_many([job])[0], job.vdd_v)


def test_fault_self_bias_is_caught():
    """RF back to the stage-1 output (the old self-bias): the mean of S1, not the sine, sets the bias."""
    fig = _faulted("sq_self_bias", "XRF A VR VSS", "XRF A S1 VSS")
    lo, hi = duty_limits()
    assert not all(lo < fig[f"duty_{s[0]}"] < hi and abs(fig[f"duty_{s[0]}"] - 50) < TARGET_TOL_PCT
                   for s in SEGMENTS), fig


def test_fault_weak_pullup_is_caught():
    """Output pull-up shrunk to W 0.42 L 4: slow rising edge, late rising crossing."""
    fig = _faulted("sq_weak_pullup", "XB2P CLK S4 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15",
                   "XB2P CLK S4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4")
    lo, hi = duty_limits()
    assert fig["rise_s"] > EDGE_MAX_S, fig
    assert not all(lo < fig[f"duty_{s[0]}"] < hi for s in SEGMENTS), fig
