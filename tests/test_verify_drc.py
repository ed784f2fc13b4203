"""Both DRC wrappers pass a clean cell and FAIL on a planted spacing error; error handling."""
import gdstk
import pytest

from whirlo.layout import rules as R
from whirlo.layout.catalog import library
from whirlo.layout.geom import Drawn, rect
from whirlo.layout.mos import nfet_01v8
from whirlo.pdk import ToolError, build_dir
from whirlo.verify.drc_klayout import count_lyrdb, drc_klayout
from whirlo.verify.drc_magic import drc_magic, parse_magic_drc
from whirlo.verify.run import run_tool
from whirlo.verify.signoff import signoff

GAP = 0.07           # met1 gap planted next to the S bus, half of m1.2 (0.14 um)


def spacing_fault() -> Drawn:
    """An nfet with a met1 bar planted GAP below its S bus (m1.2 violation)."""
    d = nfet_01v8(1.0, 0.15, 2, name="fault_m1_space")
    s = d.pins["S"].box
    rect(d.cell, "met1", (s[0], s[1] - GAP - R.M1_MIN_W * 2, s[2], s[1] - GAP))
    return d


@pytest.fixture(scope="module")
def fault_gds():
    path = build_dir("test_drc") / "fault.gds"
    library([spacing_fault().cell]).write_gds(path)
    return path


def test_klayout_flags_planted_met1_spacing(fault_gds):
    res = drc_klayout(fault_gds, "fault_m1_space", tag="test_fault_klayout")
    assert res.count >= 1 and not res.ok
    assert res.by_rule.get("m1.2", 0) >= 1


def test_magic_flags_planted_met1_spacing(fault_gds):
    res = drc_magic(fault_gds, ["fault_m1_space"], tag="test_fault_magic")["fault_m1_space"]
    assert res.count >= 1 and not res.ok
    assert any("m1.2" in msg or "met1.2" in msg for msg in res.by_rule), res.by_rule


def test_batched_signoff_attributes_the_fault_to_its_cell():
    rows = {r.cell: r for r in signoff([nfet_01v8(1.0, 0.15, 2), spacing_fault()],
                                       do_drc=True, do_lvs=False, tag="test_fault_batch")}
    assert rows["nfet_w1_l0p15_nf2"].klayout == 0 and rows["nfet_w1_l0p15_nf2"].magic == 0
    assert rows["fault_m1_space"].klayout >= 1 and rows["fault_m1_space"].magic >= 1
    assert not rows["fault_m1_space"].ok


def test_count_lyrdb_counts_items_per_category(tmp_path):
    xml = ("<report-database><items>"
           "<item><category>'m1.2'</category></item><item><category>'m1.2'</category></item>"
           "<item><category>'li.3'</category></item></items></report-database>")
    path = tmp_path / "r.lyrdb"
    path.write_text(xml)
    res = count_lyrdb(path)
    assert res.count == 3 and res.by_rule == {"m1.2": 2, "li.3": 1}


def test_unfinished_magic_output_is_an_error(tmp_path):
    with pytest.raises(ToolError):
        parse_magic_drc("CELL a 0\n", tmp_path / "x")
    assert parse_magic_drc("CELL a 2\nRULE 2 Metal1 spacing\nDONE\n", tmp_path)["a"].count == 2


def test_missing_tool_and_failed_run_raise(tmp_path):
    with pytest.raises(ToolError, match="not on PATH"):
        run_tool("no_such_tool_whirlo", [], tmp_path, tmp_path / "log")
    with pytest.raises(ToolError, match="exited"):
        run_tool("false", [], tmp_path, tmp_path / "log")
    with pytest.raises(ToolError):
        drc_klayout(tmp_path / "missing.gds")
