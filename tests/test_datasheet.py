"""Datasheet generation from rows: every row shown with the brief's figure; a row without value fails."""
from whirlo.pdk import build_dir, repo_root
from whirlo.views import datasheet

CASES = repo_root() / "tests" / "cases"


def test_from_passing_rows():
    out = build_dir("test_datasheet") / "ds.md"
    assert datasheet.main(["--rows", str(CASES / "rows_pass.csv"), "--out", str(out)]) == 0
    text = out.read_text()
    assert "| Enable to clock-valid | <= 250 us | <= 500 us | schematic | 430 us | 430 us | 460 us | 2 | pass |" in text
    assert "| VALID | output |" in text and "Revised from 250 us" in text
    assert "**FAIL**" not in text and "no value" not in text


def test_failure_shows_and_missing_row_fails(tmp_path):
    rows = (CASES / "rows_fail_swing.csv").read_text().splitlines()
    trimmed = [l for l in rows if not l.startswith("jitter_rms")]
    path = tmp_path / "rows.csv"
    path.write_text("\n".join(trimmed) + "\n")
    out = tmp_path / "ds.md"
    assert datasheet.main(["--rows", str(path), "--out", str(out)]) == 1
    text = out.read_text()
    assert "**FAIL**" in text and "| Period jitter (rms) | (added) | <= 10 ps | - | - | - | - | 0 | **no value** |" in text
