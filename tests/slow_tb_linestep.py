"""tb_linestep, long form (run by `make sim-benches`, not in `make test`: the whole top with the chirp costs
~20 CPU-s per simulated us, and the regulated state before the steps is ~50 us in): the regulated top cell
(reduced-Q crystal) through 1.8 -> 1.98 -> 1.62 -> 1.98 V steps with 1 us edges at tt/27C/1.80V, and the
static pushing decks; the three added rows pass (limits from spec/spec.toml). The CI form (pushing decks and
their planted fault) is tests/test_tb_linestep.py."""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest

from whirlo.benches import Context
from whirlo.benches import tb_linestep as ls
from whirlo.benches.common import planted_netlist
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import run_many
from whirlo.spec import load_spec

SPEC = load_spec()
VARACTOR = ("xo_core.spice", ".ends xo_core",
            "XFV VDD XOUT VDD VDD sky130_fd_pr__pfet_01v8 W=1000 L=1\n.ends xo_core")


@pytest.fixture(scope="module")
def runs():
    """{"nominal": (ctx, figures)} from all four decks, {"varactor": pushing figures} from its three."""
    corner = load_set("typ")[0]
    nominal = Context(corner, repo_root() / "netlist")
    fault = Context(corner, planted_netlist("tbls_varactor", *VARACTOR), "fault")
    jn = [replace(j, name=f"test_{j.name}") for j in ls.jobs(nominal)]
    jf = [replace(j, name=f"test_{j.name}") for j in ls.jobs(fault)[1:]]
    res = run_many(jn + jf)
    vdds = tuple(pc.corner.vdd_v for pc in ls._push_ctxs(fault))
    return {"nominal": (nominal, res[:len(jn)], ls.figures(nominal, res[:len(jn)])),
            "varactor": ls.pushing_ppm(res[len(jn):], vdds)}


def test_rows_pass_at_tt(runs):
    ctx, results, fig = runs["nominal"]
    assert "reason" not in fig, fig.get("reason")
    meas = {m.row: m.value for m in ls.rows(ctx, results)}
    assert set(meas) == set(ls.ROWS)
    for row, value in meas.items():
        assert SPEC.row(row).passes(value), (row, value)


def test_regulated_swing_before_the_steps_is_in_its_row(runs):
    _, _, fig = runs["nominal"]
    assert SPEC.row("vxin_pp").passes(fig["ref_pp_v"]), fig["ref_pp_v"]


def test_fault_supply_varactor_fails_pushing(runs):
    fig = runs["varactor"]
    assert not SPEC.row("line_freq_push_ppm").passes(fig["line_freq_push_ppm"]), fig


