"""Clock-valid flag (netlist/valid.spice through ptat_bias + rms_det, bench/tb_valid.spice).

Over the ci corners plus ff/125C/1.98V and ss/-40C/1.62V: VALID low while EN is low (with 0.5 Vpp at XIN),
low after EN with no swing and at 0.25 Vpp (also after falling from above), asserting on a slow ramp at
0.30-0.42 Vpp, high at 0.45 and 0.8 Vpp, hysteresis >= 20 mV of XIN swing (plus the ramp's lag) with exactly one edge per
threshold (no chatter), deasserted within the t_valid_off row (1 us) of EN falling.
Planted faults: detector diode opened (never valid), hysteresis steering removed (hysteresis fails),
start-up blanking removed (VALID while the detector settles after EN).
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

BENCH = repo_root() / "bench" / "tb_valid.spice"
EXTRA = [("ff", 125.0, 1.98), ("ss", -40.0, 1.62)]
# bench time line (s), bench/tb_valid.spice header
T_EN_ON, T_EN_OFF, T_END = 1e-6, 96e-6, 98e-6
LOW_WINDOWS = [(0.0, 0.99e-6), (T_EN_ON, 28e-6), (89.5e-6, 92e-6)]   # EN low; no swing / 0.25 Vpp; 0.25 after
HIGH_WINDOWS = [(57e-6, 61e-6), (93e-6, T_EN_OFF)]                   # 0.45 and 0.8 Vpp; 0.6 Vpp
RAMP_UP, RAMP_DOWN = (28e-6, 56e-6), (61e-6, 89e-6)
ASSERT_PP_V = (0.30, 0.42)
HYST_MIN_V = 0.02
# The ramps read each threshold late by the detector lag (~0.8 us x 5.9 mV/us), which adds to the measured
# hysteresis: with the steering removed (fault no_hyst) tt/27C still reads 18 mV. The bound is on the
# measured figure, so it carries that allowance.
RAMP_LAG_PP_V = 0.018
BLANK_MAX_S = 22e-6        # blanking must end before the 0.25 Vpp window starts (23 us after EN)


def t_off_max() -> float:
    """t_valid_off row limit (s) from spec/spec.toml."""
    return load_spec().row("t_valid_off").max


def figures(res, vdd: float) -> dict[str, float]:
    """Levels and thresholds of one run; a missing edge gives NaN, which every bound rejects."""
    t, v, pp = res.vec("val", "time"), res.vec("val", "v(valid)"), res.vec("val", "v(vpp)")
    half = vdd / 2
    win = lambda a, b: v[(t >= a) & (t <= b)]
    up = m.crossings(t, v, half, rising=True, t0=T_EN_ON, t1=T_EN_OFF)
    dn = m.crossings(t, v, half, rising=False, t0=T_EN_ON, t1=T_EN_OFF)
    first = lambda tc, a, b: tc[(tc > a) & (tc < b)][:1]
    ta, td = first(up, *RAMP_UP), first(dn, *RAMP_DOWN)
    fig = {"low_max_v": max(float(np.max(win(a, b))) for a, b in LOW_WINDOWS),
           "high_min_v": min(float(np.min(win(a, b))) for a, b in HIGH_WINDOWS),
           "edges": float(len(up) + len(dn)),
           "assert_pp_v": float(np.interp(ta[0], t, pp)) if len(ta) else float("nan"),
           "deassert_pp_v": float(np.interp(td[0], t, pp)) if len(td) else float("nan"),
           "blank_s": m.threshold_time(t, res.vec("val", "v(x3.run)"), half) - T_EN_ON}
    fig["hyst_pp_v"] = fig["assert_pp_v"] - fig["deassert_pp_v"]
    off = m.crossings(t, v, half, rising=False, t0=T_EN_OFF - 10e-9)
    fig["t_off_s"] = float(off[0] - T_EN_OFF) if len(off) else float("inf")
    fig["after_off_max_v"] = float(np.max(win(T_EN_OFF + t_off_max(), T_END)))
    return fig


def jobs_for(netlist=None, tag="", corners=None) -> list[Job]:
    """One job per corner (ci set + EXTRA unless given), optionally on a faulted netlist folder."""
    pts = corners or [(c.process, c.temp_c, c.vdd_v) for c in load_set("ci")] + EXTRA
    par = (("NETLIST", netlist),) if netlist else ()
    return [Job(BENCH, corner=p, temp_c=t, vdd_v=v, params=par, name=f"tb_valid{tag}_{p}_{t:g}C_{v:g}V")
            for p, t, v in pts]


FAULTS = {
    "open_diode": ("rms_det", "XM1 G1 G1 VS VSS", "XM1 NC1 G1 VS VSS"),
    "no_hyst": ("valid", "XSH X2 VB D1 VSS", "XSH X2 VSS D1 VSS"),
    "no_blank": ("valid", "XNR1 TBB ENB RUN", "XNR1 VSS ENB RUN"),
}


@pytest.fixture(scope="module")
def runs():
    """Nominal figures per corner and faulted figures (tt/27C/1.80V) per fault, in one parallel batch."""
    nominal = jobs_for()
    faulted = [jobs_for(faulted_netlist(f"valid_{k}", *v), f"_{k}", [("tt", 27.0, 1.8)])[0]
               for k, v in FAULTS.items()]
    res = run_many(nominal + faulted)
    nom = {(j.corner, j.temp_c, j.vdd_v): figures(r, j.vdd_v) for j, r in zip(nominal, res)}
    flt = {k: figures(r, j.vdd_v) for k, j, r in zip(FAULTS, faulted, res[len(nominal):])}
    return nom, flt


def low(fig, vdd):
    return fig["low_max_v"] < 0.1 * vdd


def test_low_without_swing_or_enable(runs):
    for case, fig in runs[0].items():
        assert low(fig, case[2]), (case, fig)
        assert 0 < fig["blank_s"] < BLANK_MAX_S, (case, fig)


def test_thresholds_and_hysteresis(runs):
    for case, fig in runs[0].items():
        assert ASSERT_PP_V[0] < fig["assert_pp_v"] < ASSERT_PP_V[1], (case, fig)
        assert fig["high_min_v"] > 0.9 * case[2], (case, fig)
        assert fig["hyst_pp_v"] >= HYST_MIN_V + RAMP_LAG_PP_V, (case, fig)
        assert fig["edges"] == 3, (case, fig)          # up on the ramp, down on the ramp, up at 0.6 Vpp


def test_deasserts_after_enable_falls(runs):
    for case, fig in runs[0].items():
        assert 0 < fig["t_off_s"] < t_off_max(), (case, fig)
        assert fig["after_off_max_v"] < 0.1 * case[2], (case, fig)


def test_fault_open_diode_never_valid(runs):
    fig = runs[1]["open_diode"]
    assert not ASSERT_PP_V[0] < fig["assert_pp_v"] < ASSERT_PP_V[1] and fig["high_min_v"] < 0.5 * 1.8, fig


def test_fault_no_hysteresis_is_caught(runs):
    fig = runs[1]["no_hyst"]
    assert fig["hyst_pp_v"] < HYST_MIN_V + RAMP_LAG_PP_V, fig
    assert fig["edges"] > 3, fig           # and it chatters


def test_fault_no_blanking_is_caught(runs):
    fig = runs[1]["no_blank"]
    assert not low(fig, 1.8), fig
