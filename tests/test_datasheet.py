"""Datasheet generation from rows: every row shown with the brief's figure; a row without value fails;
post-layout columns appear with extracted rows; Monte Carlo statistics; plots drawn or named as missing."""
import numpy as np

from whirlo.pdk import build_dir, repo_root
from whirlo.views import datasheet, plots
from whirlo.views.plots import Plot

CASES = repo_root() / "tests" / "cases"


def test_from_passing_rows():
    out = build_dir("test_datasheet") / "ds.md"
    assert datasheet.main(["--rows", str(CASES / "rows_pass.csv"), "--out", str(out), "--no-plots"]) == 0
    text = out.read_text()
    assert "| Enable to clock-valid | <= 250 us | <= 500 us | 430 us | 430 us | 460 us | 2 | pass |" in text
    assert "post-layout" not in text                       # no extracted rows in this case
    assert "| VALID | output |" in text and "Revised from 250 us" in text
    assert "**FAIL**" not in text and "no value" not in text


def test_failure_shows_and_missing_row_fails(tmp_path):
    rows = (CASES / "rows_fail_swing.csv").read_text().splitlines()
    trimmed = [l for l in rows if not l.startswith("jitter_rms")]
    path = tmp_path / "rows.csv"
    path.write_text("\n".join(trimmed) + "\n")
    out = tmp_path / "ds.md"
    assert datasheet.main(["--rows", str(path), "--out", str(out), "--no-plots"]) == 1
    text = out.read_text()
    assert "**FAIL**" in text and "| Period jitter (rms) | (added) | <= 10 ps | - | - | - | 0 | **no value** |" in text


def test_post_layout_columns_and_mc_table(tmp_path):
    lines = (CASES / "rows_pass.csv").read_text().splitlines()
    ext = [l.replace(",schematic,", ",extracted,") for l in lines if l.startswith("vxin_pp,")]
    ext[0] = ext[0].replace(",0.61,", ",0.95,")            # planted: the post-layout swing fails at tt
    mc = [f"duty_pct,tt_mm/27C/1.80V,schematic,{v},%,{s}" for s, v in enumerate((49.0, 50.5, 51.0), start=1)]
    path = tmp_path / "rows.csv"
    path.write_text("\n".join(lines + ext + mc) + "\n")
    out = tmp_path / "ds.md"
    datasheet.main(["--rows", str(path), "--out", str(out), "--no-plots"])
    text = out.read_text()
    assert "| row | brief | limit | min | typ | max | corners | post-layout min | typ | max | corners | status |" in text
    assert "| Regulated XIN swing | 0.4 to 0.8 Vpp | 400 mV .. 800 mV | 610 mV | 610 mV | 700 mV | 2 | 700 mV | " \
           "950 mV | 950 mV | 2 | **FAIL** |" in text
    assert "| Supply voltage (condition) | 1.8 V +/-10 % | 1.62 V .. 1.98 V | 1.62 V | 1.8 V | 1.8 V | 2 | - | - | - " \
           "| 0 | pass |" in text
    assert "| CLK duty cycle | schematic | 3 | 50.17 % | 1.041 % | 1 (49 %) | 45 % .. 55 % | pass |" in text


def test_plots_are_referenced_small_and_missing_ones_named(tmp_path):
    png = tmp_path / "detector.png"
    fig = plots.detector(np.array([0, 0.3, 0.6]), [0.44, 0.43, 0.40], [0.397] * 3, [0.42] * 3)
    fig.savefig(png)
    lines = datasheet.plot_lines([Plot("detector", "Detector", png), Plot("jitter", "Jitter", None, "no run x")],
                                 tmp_path / "img", tmp_path)
    assert lines[0] == "![Detector](img/detector.png)" and (tmp_path / "img" / "detector.png").exists()
    assert png.stat().st_size < datasheet.MAX_IMG_BYTES
    assert lines[-1] == "- Jitter: not drawn (no run x)"
