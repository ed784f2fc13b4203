"""Crystal file loading: cited cases load, physically wrong or malformed files raise CrystalError."""
from pathlib import Path

import pytest

from whirlo.crystal import CrystalError, load_crystals

FILE = Path(__file__).parent.parent / "spec" / "crystals.toml"


def test_cases_load_and_are_physical():
    x = load_crystals()
    assert {"nominal", "max_esr", "small_high_esr", "reduced_q"} <= set(x)
    nom = x["nominal"]
    assert abs(nom.fs_hz / 16e6 - 1) < 1e-3
    assert 2.5e5 < nom.q < 3e5                      # ABM8 test report: Q ~ 272k
    red = x["reduced_q"]
    assert red.q == pytest.approx(nom.q / red.q_scale)
    assert red.fs_hz == pytest.approx(nom.fs_hz)
    assert all(c.source for c in x.values())


def test_spice_lines_hold_the_simulated_values():
    red = load_crystals()["reduced_q"]
    text = red.spice("xin", "xout")
    assert f"{red.sim_lm_h:.8g}" in text and f"{red.sim_cm_f:.8g}" in text
    assert text.count("\n") == 4


@pytest.mark.parametrize("edit, message", [
    (("rm_ohm = 20.5", "rm_ohm = -20.5"), "positive"),
    (("lm_h = 55.597e-3", "lm_h = 45e-3"), "not within 0.1 %"),
    (("rm_ohm = 20.5", "rm_ohm = 20000.5"), "outside the physical range"),   # Q ~ 280: not a crystal
    (("q_scale = 100.0", "q_scale = 1000.0"), "below 500"),
    (("cl_f = 10e-12\n", ""), "lacks cl_f"),
    (("rm_ohm = 20.5", "rm_ohm = \"low\""), "positive number"),
    (("drive_max_w = 100e-6", "drive_max_w = 100e-6\nesr = 3"), "unknown keys"),
])
def test_bad_files(tmp_path, edit, message):
    text = FILE.read_text()
    assert edit[0] in text
    bad = tmp_path / "x.toml"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(CrystalError, match=message):
        load_crystals(bad)


def test_unreadable(tmp_path):
    with pytest.raises(CrystalError, match="cannot read"):
        load_crystals(tmp_path / "none.toml")
    empty = tmp_path / "e.toml"
    empty.write_text("")
    with pytest.raises(CrystalError, match="no cases"):
        load_crystals(empty)
