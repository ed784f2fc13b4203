"""The checker against passing, failing, missing and malformed rows files (tests/cases/rows_*.csv)."""
from pathlib import Path

import pytest

from whirlo.checker import judge, main, read_rows
from whirlo.spec import SpecError, load_spec

CASES = Path(__file__).parent / "cases"


def run(name, capsys):
    code = main(["--rows", str(CASES / name)])
    return code, capsys.readouterr()


def test_pass(capsys):
    code, out = run("rows_pass.csv", capsys)
    assert code == 0
    lines = [l for l in out.out.splitlines() if l.endswith(" PASS")]
    # 20 corner rows at tt, 19 at ss/hot (leakage holds at 27 C only), one block row.
    assert len(lines) == 40
    assert "brief <= 250 us" in out.out and "limit <= 500 us" in out.out


def test_fail(capsys):
    code, out = run("rows_fail_swing.csv", capsys)
    assert code == 1
    bad = [l for l in out.out.splitlines() if l.endswith("FAIL")]
    assert len(bad) == 1 and bad[0].startswith("vxin_pp") and "tt/27C/1.80V" in bad[0]


def test_missing(capsys):
    code, out = run("rows_missing_duty.csv", capsys)
    assert code == 1
    bad = [l for l in out.out.splitlines() if l.endswith("MISSING")]
    assert len(bad) == 1 and bad[0].startswith("duty_pct") and "ss/125C/1.62V" in bad[0]


def test_nan_is_a_failure_not_a_skip(capsys):
    code, out = run("rows_nan_tvalid.csv", capsys)
    assert code == 1
    assert any(l.startswith("t_valid ") and l.endswith("FAIL") for l in out.out.splitlines())


@pytest.mark.parametrize("name, message", [
    ("rows_malformed_value.csv", "is not a number"),
    ("rows_malformed_unit.csv", "differs from the spec"),
    ("rows_malformed_corner.csv", "is not of the form"),
])
def test_malformed(capsys, name, message):
    code, out = run(name, capsys)
    assert code == 2
    assert message in out.err and name in out.err


def test_absent_file(capsys, tmp_path):
    code, out = run(str(tmp_path / "nothing.csv"), capsys)
    assert code == 2 and "cannot read rows file" in out.err


@pytest.mark.parametrize("body, message", [
    ("row,corner,netlist,value\n", "lacks columns unit"),
    ("row,corner,netlist,value,unit\nwobble,tt/27C/1.80V,schematic,1,V\n", "unknown row id"),
    ("row,corner,netlist,value,unit\nsupply_v,tt/27C/1.80V,layout,1.8,V\n", "netlist must be"),
    ("row,corner,netlist,value,unit\narea_mm2,tt/27C/1.80V,schematic,0.03,mm2\n", "takes corner"),
    ("row,corner,netlist,value,unit\nsupply_v,tt/27C/1.80V,schematic,1.8,V\n"
     "supply_v,tt/27C/1.80V,schematic,1.8,V\n", "duplicate measurement"),
    ("row,corner,netlist,value,unit\nsupply_v,tt/27C/1.80V,schematic,1.8\n", "wrong number of fields"),
])
def test_malformed_inline(tmp_path, body, message):
    path = tmp_path / "rows.csv"
    path.write_text(body)
    with pytest.raises(SpecError, match=message):
        read_rows(path, load_spec())


def test_empty_file_reports_every_row_missing(tmp_path):
    path = tmp_path / "rows.csv"
    path.write_text("row,corner,netlist,value,unit\n")
    verdicts = judge(load_spec(), read_rows(path, load_spec()))
    assert verdicts and all(v.status == "MISSING" for v in verdicts)


def test_mc_seed_must_all_pass(tmp_path):
    spec = load_spec()
    lines = ["row,corner,netlist,value,unit,seed"]
    for seed, vpp in ((1, 0.6), (2, 0.85)):
        lines.append(f"vxin_pp,tt_mm/27C/1.80V,schematic,{vpp},V,{seed}")
    path = tmp_path / "rows.csv"
    path.write_text("\n".join(lines) + "\n")
    verdicts = [v for v in judge(spec, read_rows(path, spec)) if v.row == "vxin_pp"]
    assert {(v.seed, v.status) for v in verdicts} == {("1", "PASS"), ("2", "FAIL")}
