"""tb_readback flow bench (whirlo/benches/tb_readback.py): the XOUT detector read against the XIN detector over
every trim code. The tt sweep of all 32 codes gives trim_nonmono within its spec row (limit from
spec/spec.toml) with every step rising; planted faults in copies of netlist/cap_bank.spice (build/faults/,
the source is never touched) give trim_nonmono > 0: bit 2's switch gate tied to VSS (stuck open: code 4 reads
below code 3) and bits 0 and 1 swapped (code 2 reads below code 1). The fault runs sweep only the codes
around their fault (2..5 and 0..3) to keep the test short; the three decks run in parallel.
The pure functions are checked on synthetic waveforms."""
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


def _line(prefix: str) -> str:
    """The generated cap_bank line starting with prefix (sizes follow the spec, never typed here)."""
    text = (repo_root() / "netlist" / "cap_bank.spice").read_text()
    return next(l for l in text.splitlines() if l.startswith(prefix))


_S0, _S1 = _line("XS0 "), _line("XS1 ")
FAULTS = {   # tag: (old, new, codes swept)
    "stuck_bit2": ("XS2 nt2 G2 VSS VSS", "XS2 nt2 VSS VSS VSS", [2, 3, 4, 5]),
    "swap_bits01": (f"{_S0}\n{_S1}", f"{_S0.replace(' G0 ', ' G1 ')}\n{_S1.replace(' G1 ', ' G0 ')}",
                    [0, 1, 2, 3]),
}


@pytest.fixture(scope="module")
def runs():
    """{case: (ctx, results, readback dict)}: the good netlist (all codes, the bench's two decks) and each
    fault (its codes, one deck), at tt/27C/1.80V, all decks in parallel."""
    corner = load_set("typ")[0]
    good = Context(corner, repo_root() / "netlist")
    plan = {"good": (good, rb.jobs(good), rb.PARTS)}
    for tag, (old, new, codes) in FAULTS.items():
        ctx = Context(corner, planted_netlist(f"tb_readback_{tag}", "cap_bank.spice", old, new), "fault")
        plan[tag] = (ctx, rb.jobs(ctx, codes), (codes,))
    jobs = [replace(j, name=f"test_{tag}_{j.name}") for tag, (_, js, _) in plan.items() for j in js]
    res = iter(run_many(jobs))
    out = {}
    for tag, (ctx, js, parts) in plan.items():
        results = [next(res) for _ in js]
        out[tag] = (ctx, results, rb.sweep(results, parts, corner.vdd_v))
    return out


def test_tt_row_passes_and_every_step_rises(runs):
    ctx, results, rbk = runs["good"]
    meas = rb.rows(ctx, results)
    assert [m.row for m in meas] == ["trim_nonmono"]
    assert SPEC.row("trim_nonmono").passes(meas[0].value), rbk["r"]
    assert np.all(np.diff(rbk["r"]) > 0)
    # the XOUT swing falls with the code (C2 up), XIN stays near the regulated target
    assert np.all(np.diff(rbk["xout_pp"]) < 0)
    target = SPEC.design["vxin_target_pp_v"]
    assert np.all(abs(rbk["xin_pp"] / target - 1) < 0.2), rbk["xin_pp"]


@pytest.mark.parametrize("tag", sorted(FAULTS))
def test_planted_fault_fails_the_row(runs, tag):
    _, _, rbk = runs[tag]
    rb.check_swing(rbk, 1.8)
    rb.check_settled(rbk)
    fig = rb.figures(rbk["r"])
    assert fig["trim_nonmono"] > 0, (FAULTS[tag][2], rbk["r"])
    assert not SPEC.row("trim_nonmono").passes(fig["trim_nonmono"])


def test_planted_fault_changes_the_copy_only():
    old, new, _ = FAULTS["swap_bits01"]
    folder = planted_netlist("tb_readback_swap_check", "cap_bank.spice", old, new)
    assert new in (folder / "cap_bank.spice").read_text()
    assert old in (repo_root() / "netlist" / "cap_bank.spice").read_text()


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
            assert _pwl_at(pwl[f"PWL{k}"], t0) == pytest.approx(want)
            assert _pwl_at(pwl[f"PWL{k}"], t1) == pytest.approx(want)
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
