"""The bench flow: jobs over a corner set, rows written per bench, unknown benches and failures reported."""
import sys
import types

import pytest

from whirlo import flow
from whirlo.pdk import build_dir, repo_root
from whirlo.rows import measurement
from whirlo.sim import Job, SimError

DECK = """* flow unit deck: supply read back
.include {MODELS}
.temp {TEMP}
Vdd vdd 0 {VDD}
R1 vdd 0 1k
.control
op
echo "RESULT vdd $&v(vdd)"
.endc
.end
"""


def _fake_bench(deck: str) -> types.ModuleType:
    mod = types.ModuleType("whirlo.benches.tb_flowunit")
    mod.NAME = "tb_flowunit"
    mod.jobs = lambda ctx: [Job(deck, ctx.corner.process, ctx.corner.temp_c, ctx.corner.vdd_v,
                                name=ctx.name("tb_flowunit"))]
    mod.rows = lambda ctx, res: [measurement("supply_v", ctx.corner, ctx.netlist_kind, res[0].values["vdd"])]
    return mod


def test_runs_every_corner_and_writes_a_part(monkeypatch):
    monkeypatch.setitem(sys.modules, "whirlo.benches.tb_flowunit", _fake_bench(DECK))
    meas = flow.run(["tb_flowunit"], "ci")
    assert sorted(m.value for m in meas) == [1.62, 1.8, 1.98]
    part = build_dir("results", "parts") / "tb_flowunit_schematic_ci.csv"
    assert "supply_v,ss/125C/1.62V,schematic,1.62,V," in part.read_text()
    part.unlink()


def test_failure_names_the_deck(monkeypatch):
    broken = DECK.replace("R1 vdd 0 1k", "R1 vdd 0 1k\nXbad vdd 0 no_such_cell")
    monkeypatch.setitem(sys.modules, "whirlo.benches.tb_flowunit", _fake_bench(broken))
    with pytest.raises(SimError, match="tb_flowunit"):
        flow.run(["tb_flowunit"], "typ")


def test_unknown_bench():
    with pytest.raises(ValueError, match="unknown bench 'tb_nothing'"):
        flow.run(["tb_nothing"], "typ")


def test_shared_jobs_run_once_and_reach_every_corner(monkeypatch, capsys):
    """A bench with shared_jobs: its jobs run once per set, digest() sees their results, rows() gets the
    digest at every corner; seeded rows are summarised (mean, sigma, worst seed)."""
    mod = _fake_bench(DECK)
    calls = []
    mod.shared_jobs = lambda ctxs: [Job(DECK, "tt", 27.0, 1.5, name="tb_flowunit_shared")]
    mod.digest = lambda ctxs, res: calls.append(len(ctxs)) or res[0].values["vdd"]
    mod.rows = lambda ctx, res, shared: [measurement("supply_v", ctx.corner, ctx.netlist_kind,
                                                     res[0].values["vdd"] + shared - 1.5)]
    monkeypatch.setitem(sys.modules, "whirlo.benches.tb_flowunit", mod)
    meas = flow.run(["tb_flowunit"], "mc")
    assert calls == [20] and len(meas) == 20 and all(m.value == pytest.approx(1.8) for m in meas)
    assert "mc: supply_v" in capsys.readouterr().out
    (build_dir("results", "parts") / "tb_flowunit_schematic_mc.csv").unlink()
