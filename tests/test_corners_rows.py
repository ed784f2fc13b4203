"""Corner sets and the rows merge: known sets expand, unknown names raise, duplicates are never overwritten."""
import pytest

from whirlo.checker import main as check_main
from whirlo.corners import load_set
from whirlo.models import CornerError
from whirlo.rows import measurement, merge, write_part
from whirlo.spec import SpecError


def test_sets():
    ci = load_set("ci")
    assert [c.label for c in ci] == ["tt/27C/1.80V", "ss/125C/1.62V", "ff/-40C/1.98V"]
    assert len(load_set("full")) == 5 * 3 * 3
    mc = load_set("mc")
    assert len(mc) == 20 and mc[0].seed == 1 and mc[-1].seed == 20
    assert len(load_set("mc-full")) == 60
    with pytest.raises(CornerError, match="unknown corner set"):
        load_set("hot")


def test_unknown_process_in_file(tmp_path):
    bad = tmp_path / "c.toml"
    bad.write_text('[ci]\npoints = [["tx", 27, 1.8]]\n')
    with pytest.raises(CornerError, match="unknown corner 'tx'"):
        load_set("ci", bad)


def test_merge_and_check(tmp_path):
    tt = load_set("typ")[0]
    a = write_part("unit_a", [measurement("vxin_pp", tt, "schematic", 0.6)])
    b = write_part("unit_b", [measurement("area_mm2", None, "schematic", 0.03)])
    out = merge([a, b], tmp_path / "rows.csv")
    text = out.read_text()
    assert "vxin_pp,tt/27C/1.80V,schematic,0.6,V," in text and "area_mm2,-,schematic,0.03,mm2," in text
    assert check_main(["--rows", str(out)]) == 1          # other rows are missing: must not pass
    dup = write_part("unit_c", [measurement("vxin_pp", tt, "schematic", 0.7)])
    with pytest.raises(SpecError, match="in both"):
        merge([a, dup], tmp_path / "rows2.csv")
    for p in (a, b, dup):
        p.unlink()
