"""Behavioural Verilog model: generated from rows, simulated in Icarus, timing checked; a fault is caught."""
import re
import subprocess

import pytest

from whirlo.pdk import build_dir, repo_root, tool
from whirlo.views import verilog

ROWS = repo_root() / "tests" / "cases" / "rows_pass.csv"
TB = repo_root() / "bench" / "verilog" / "tb_whirlo_xo16m.v"


def simulate(model_text: str, tag: str) -> str:
    folder = build_dir("verilog", tag)
    model = folder / "whirlo_xo16m.v"
    model.write_text(model_text)
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(folder / "sim"), str(model), str(TB)], check=True)
    return subprocess.run([tool("vvp"), "-n", str(folder / "sim")], capture_output=True, text=True,
                          check=True, timeout=60).stdout


def checks(out: str) -> dict:
    return {k: float(v) for k, v in re.findall(r"^CHECK (\S+) (\S+)$", out, re.M)}


def test_model_timing_matches_rows():
    out = simulate(verilog.render(ROWS), "good")
    assert "FAIL" not in out
    c = checks(out)
    assert c["done"] == 1
    assert c["t_valid_ns"] == pytest.approx(verilog.typical(ROWS, "t_valid") * 1e9, abs=1e-3)
    f = 16e6 * (1 + verilog.typical(ROWS, "f_err_trim_ppm") * 1e-6)
    assert c["period_ns"] == pytest.approx(1e9 / f, abs=1e-5)
    assert c["t_off_ns"] == pytest.approx(verilog.typical(ROWS, "t_valid_off") * 1e9, abs=1e-3)


@pytest.mark.parametrize("old, new, message", [
    ("        disable rise;\n", "", "FAIL valid too early after re-enable"),
    ("#(T_VALID_OFF_NS) VALID = 1'b0;", "#(T_VALID_OFF_NS);", "FAIL valid still high after EN fell"),
])
def test_planted_faults_are_caught(old, new, message):
    text = verilog.render(ROWS)
    assert old in text
    out = simulate(text.replace(old, new), "fault_" + str(abs(hash(old)) % 1000))
    assert message in out
