"""tb_trim flow bench: the frequency-trim rows pass at tt, and planted trim faults (a stuck bit, a unit count
doubled) break the frequency's monotonicity (diagnostic trim_nonmono_freq; the trim_nonmono row is the
detector readback's, tests/test_tb_readback.py). Limits come from spec/spec.toml through
whirlo.spec.load_spec(); the three decks run in parallel (~5 s each: 32 codes in one ngspice session)."""
from __future__ import annotations

from dataclasses import replace

import numpy as np
import pytest

from whirlo.benches import Context, tb_trim
from whirlo.benches.common import CODES, planted_netlist
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import SimError, run_many
from whirlo.spec import load_spec

SPEC = load_spec()
ROWS = tb_trim.ROWS
# Planted faults in copies of netlist/cap_bank.spice (build/faults/, the source is never touched):
# bit 2's plate cut off its switch (top on VSS: bit stuck open, code 4 = code 0 in capacitance), and bit 1's
# plate twice as wide (~4 LSB: code 3 ~5 LSB > code 4 = 4 LSB, the frequency rises from code 3 to 4).
def _line(prefix: str) -> str:
    """The generated cap_bank line starting with prefix (unit sizes follow the spec, so never typed here)."""
    text = (repo_root() / "netlist" / "cap_bank.spice").read_text()
    return next(l for l in text.splitlines() if l.startswith(prefix))


def _doubled(line: str) -> str:
    w = next(x for x in line.split() if x.startswith("W="))
    return line.replace(w, f"W={2 * float(w[2:]):g}")


FAULTS = {
    "stuck_bit2": ("XCT2 NT2 VSS", "XCT2 VSS VSS"),
    "bit1_double": (_line("XCT1 "), _doubled(_line("XCT1 "))),
}


def _ctx(netlist_dir):
    return Context(load_set("typ")[0], netlist_dir)


@pytest.fixture(scope="module")
def runs():
    """{case: (Context, SimResult)} for the good netlist and each planted fault, run in parallel."""
    cases = {"good": repo_root() / "netlist"}
    cases.update({tag: planted_netlist(f"tb_trim_{tag}", "cap_bank.spice", old, new)
                  for tag, (old, new) in FAULTS.items()})
    ctxs = {tag: _ctx(folder) for tag, folder in cases.items()}
    jobs = [replace(tb_trim.jobs(ctx)[0], name=f"test_tb_trim_{tag}") for tag, ctx in ctxs.items()]
    return {tag: (ctxs[tag], res) for tag, res in zip(ctxs, run_many(jobs))}


def test_tt_passes_spec_rows(runs):
    ctx, res = runs["good"]
    meas = {m.row: m for m in tb_trim.rows(ctx, [res])}
    assert set(meas) == set(ROWS)
    for row_id in ROWS:
        assert SPEC.row(row_id).passes(meas[row_id].value), (row_id, meas[row_id].value)
    assert tb_trim.figures(tb_trim.freqs_hz(res), SPEC.design["f_target_hz"])["trim_nonmono_freq"] == 0


def test_tt_frequency_curve_shape(runs):
    """Frequency falls with code, LSB shrinks with code (pulling ~ 1/CL^2), target inside the range."""
    f = tb_trim.freqs_hz(runs["good"][1])
    assert f.shape == (CODES,)
    steps = -np.diff(f)
    assert np.all(steps > 0)
    assert steps[0] > 3 * steps[-1]
    target = SPEC.design["f_target_hz"]
    assert f[-1] < target < f[0]


@pytest.mark.parametrize("tag", sorted(FAULTS))
def test_planted_fault_breaks_monotonicity(runs, tag):
    _, res = runs[tag]
    fig = tb_trim.figures(tb_trim.freqs_hz(res), SPEC.design["f_target_hz"])
    assert fig["trim_nonmono_freq"] > 0


def test_figures_on_known_curve():
    """figures(): best-code error, range and wrong-way count on a hand-made curve (Hz)."""
    f0 = 16e6
    f = f0 * (1 + np.array([20.0, 10.0, 0.4, -9.0, -20.0]) * 1e-6)
    fig = tb_trim.figures(f, f0)
    assert fig["f_err_trim_ppm"] == pytest.approx(0.4, abs=1e-6)
    assert fig["trim_range_ppm"] == pytest.approx(40.0, abs=1e-6)
    assert fig["trim_nonmono_freq"] == 0
    assert tb_trim.figures(f[[0, 2, 1, 3, 4]], f0)["trim_nonmono_freq"] == 1


def test_false_operating_point_is_an_error(runs):
    """A pin outside the rails at any code raises SimError (never a number)."""
    _, res = runs["good"]
    bad = replace(res, values={**res.values, "vxout7": 5.0})
    with pytest.raises(SimError, match="code 7"):
        tb_trim.check_op(bad, 1.8)
