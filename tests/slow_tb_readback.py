"""tb_readback, long form (run by `make sim-benches`, not in `make test`: the 32-code sweep is two ~63 us
transients of most of the top, ~20 CPU-min each): the tt sweep of all 32 codes gives trim_nonmono within its
spec row with every step rising; both planted faults (tests/test_tb_readback.py defines them) give
trim_nonmono > 0 over the codes around them."""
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

from tests.test_tb_readback import FAULTS

SPEC = load_spec()


@pytest.fixture(scope="module")
def runs():
    """{case: (ctx, results, readback dict)}: the good netlist (all codes, the bench's two decks) and each
    fault (its codes, one deck), at tt/27C/1.80V, all decks in parallel."""
    corner = load_set("typ")[0]
    good = Context(corner, repo_root() / "netlist")
    plan = {"good": (good, rb.jobs(good), rb.PARTS)}
    for tag, (old, new, codes) in FAULTS.items():
        ctx = Context(corner, planted_netlist(f"tb_readback_{tag}", "trim_sw.spice", old, new), "fault")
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


