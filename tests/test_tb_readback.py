"""tb_readback flow bench (whirlo/benches/tb_readback.py): the XOUT detector read against the XIN detector.
CI form at tt/27C/1.80V: the MSB carry step (codes 15 -> 16) rises, and a planted fault in a copy of
netlist/trim_sw.spice (build/faults/, the source is never touched), bit 2's transmission gate held open, makes
the step into code 4 go backward (trim_nonmono > 0). The 32-code sweep and the swapped-bits fault are the long
form tests/slow_tb_readback.py (`make sim-benches`). The pure functions are checked on synthetic waveforms."""
from __future__ import annotations

from dataclasses import replace

import numpy as np
import pytest

from whirlo.benches import Context
from whirlo.benches import tb_readback as rb
from whirlo.benches.common import CODES, planted_netlist
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import SimError, run_many
from whirlo.spec import load_spec

SPEC = load_spec()


def _block(first: str, last: str) -> str:
    """The lines of the generated trim_sw netlist from the one starting with `first` to the one starting with
    `last` (sizes follow the spec, never typed here); AssertionError if either is missing."""
    lines = (repo_root() / "netlist" / "trim_sw.spice").read_text().splitlines()
    i = [k for k, l in enumerate(lines) if l.startswith(first)]
    j = [k for k, l in enumerate(lines) if l.startswith(last)]
    assert len(i) == 1 and len(j) == 1 and i[0] <= j[0], (first, last)
    return "\n".join(lines[i[0]:j[0] + 1])


def _swap(text: str, a: str, b: str) -> str:
    """text with the words a and b exchanged."""
    return " ".join(b if w == a else a if w == b else w for w in text.split(" "))


_BIT2 = _block("XSN2 ", "XI2 ")
_BITS01 = _block("XSN0 ", "XI1 ")
FAULTS = {   # tag: (old, new, codes swept)
    "stuck_bit2": (_BIT2, _BIT2.replace("XSN2 XOUT G2 ", "XSN2 XOUT VSS ").replace("XI2 G2 ", "XI2 VSS "),
                   [2, 3, 4, 5]),
    "swap_bits01": (_BITS01, "\n".join(_swap(l, "G0", "G1") for l in _BITS01.splitlines()), [0, 1, 2, 3]),
}


CI_GOOD_CODES = [15, 16]      # the MSB carry (bits 0-3 off, bit 4 on): the step most at risk of going backward
CI_FAULT = "stuck_bit2"       # swept over [3, 4] in CI (the step into code 4 goes backward)
CI_FAULT_CODES = [3, 4]


@pytest.fixture(scope="module")
def runs():
    """CI form: {case: (ctx, results, readback dict)} for the good netlist over CI_GOOD_CODES and the stuck
    bit 2 over CI_FAULT_CODES, one deck each, in parallel (tt/27C/1.80V). The full 32-code sweep and the
    second fault are tests/slow_tb_readback.py (`make sim-benches`)."""
    corner = load_set("typ")[0]
    old, new, _ = FAULTS[CI_FAULT]
    plan = {"good": (Context(corner, repo_root() / "netlist"), CI_GOOD_CODES),
            CI_FAULT: (Context(corner, planted_netlist(f"tb_readback_{CI_FAULT}", "trim_sw.spice", old, new),
                               "fault"), CI_FAULT_CODES)}
    jobs = [replace(rb.jobs(ctx, codes)[0], name=f"test_ci_{tag}") for tag, (ctx, codes) in plan.items()]
    return {tag: (ctx, res, rb.sweep([res], (codes,), corner.vdd_v))
            for (tag, (ctx, codes)), res in zip(plan.items(), run_many(jobs))}


def test_msb_carry_step_rises(runs):
    _, _, rbk = runs["good"]
    rb.check_swing(rbk, 1.8)
    rb.check_settled(rbk)
    assert rb.figures(rbk["r"])["trim_nonmono"] == 0, rbk["r"]
    assert np.all(np.diff(rbk["r"]) > 0) and np.all(np.diff(rbk["xout_pp"]) < 0), rbk
    target = SPEC.design["vxin_target_pp_v"]
    assert np.all(abs(rbk["xin_pp"] / target - 1) < 0.2), rbk["xin_pp"]


def test_planted_stuck_bit_fails_the_row(runs):
    _, _, rbk = runs[CI_FAULT]
    rb.check_swing(rbk, 1.8)
    rb.check_settled(rbk)
    fig = rb.figures(rbk["r"])
    assert fig["trim_nonmono"] > 0, rbk["r"]
    assert not SPEC.row("trim_nonmono").passes(fig["trim_nonmono"])


def test_planted_fault_changes_the_copy_only():
    old, new, _ = FAULTS["swap_bits01"]
    folder = planted_netlist("tb_readback_swap_check", "trim_sw.spice", old, new)
    assert new in (folder / "trim_sw.spice").read_text()
    assert old in (repo_root() / "netlist" / "trim_sw.spice").read_text()
    # the swap exchanges exactly the G0 and G1 gate nets, and the stuck bit has no G2 left
    assert new.count(" G0 ") == old.count(" G1 ") and new.count(" G1 ") == old.count(" G0 ") > 0
    assert " G2 " not in FAULTS["stuck_bit2"][1] and " G2 " in FAULTS["stuck_bit2"][0]


def _pwl_at(text: str, t: float) -> float:
    v = np.array(text.split(), dtype=float)
    return float(np.interp(t, v[0::2], v[1::2]))


def test_schedule_sets_each_code_in_its_read_window():
    codes = [5, 6, 7, 31, 0]
    pwl, windows, t_stop = rb.schedule(codes, 1.8)
    assert t_stop == pytest.approx(rb.T_SETTLE_S + 4 * rb.T_DWELL_S)
    assert [w[0] for w in windows] == codes
    for code, t0, t1 in windows:
        assert t1 - t0 == pytest.approx(rb.T_READ_S)
        for k in range(5):
            want = 1.8 if code >> k & 1 else 0.0
            assert _pwl_at(pwl[f"PWL{k}"], t0) == pytest.approx(want, abs=1e-6)
            assert _pwl_at(pwl[f"PWL{k}"], t1) == pytest.approx(want, abs=1e-6)  # times printed in %.6g
    with pytest.raises(ValueError, match="0..31"):
        rb.schedule([3, 32], 1.8)


def test_window_means_and_drift_on_synthetic_waveform():
    """DC + 16 MHz ripple averages to the DC; a ramp inside the window shows as drift."""
    t = np.linspace(0, 4e-6, 40001)
    y = 0.3 + 0.01 * np.sin(2 * np.pi * 16e6 * t) + np.where(t > 2e-6, 1e3 * (t - 2e-6), 0.0)
    w = [(0, 1.0e-6, 1.5e-6), (1, 3.5e-6, 4.0e-6)]
    means = rb.window_means(t, y, w)
    assert means[0] == pytest.approx(0.3, abs=1e-5)
    assert means[1] == pytest.approx(0.3 + 1e3 * 1.75e-6, abs=1e-5)
    with pytest.raises(ValueError, match="code 2"):
        rb.window_means(t, y, [(2, 5e-6, 6e-6)])


def test_figures_count_backward_and_flat_steps():
    assert rb.figures(np.array([-0.10, -0.09, -0.08]))["trim_nonmono"] == 0
    assert rb.figures(np.array([-0.10, -0.08, -0.09, -0.07]))["trim_nonmono"] == 1
    assert rb.figures(np.array([-0.10, -0.10, -0.09]))["trim_nonmono"] == 1


def test_unsettled_and_wrong_swing_are_errors():
    ok = {"drift_v": np.array([0.0, 0.05e-3]), "r": np.array([-0.100, -0.095]), "xin_pp": np.array([0.55, 0.56]),
          "xout_pp": np.array([1.0, 0.9])}
    rb.check_settled(ok)
    rb.check_swing(ok, 1.8)
    with pytest.raises(SimError, match="not settled"):
        rb.check_settled({**ok, "drift_v": np.array([0.0, 2 * rb.DRIFT_MAX_V])})
    # a 20 mV step may leave 0.3 mV (1.5 %), a 1 mV step may not
    rb.check_settled({**ok, "r": np.array([-0.100, -0.120]), "drift_v": np.array([0.0, 0.3e-3])})
    with pytest.raises(SimError, match="not settled"):
        rb.check_settled({**ok, "r": np.array([-0.100, -0.099]), "drift_v": np.array([0.0, 0.3e-3])})
    with pytest.raises(SimError, match="swings outside"):
        rb.check_swing({**ok, "xin_pp": np.array([0.05, 0.56])}, 1.8)
