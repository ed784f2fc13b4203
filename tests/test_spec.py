"""The specification table: frozen limits, every brief row present, malformed tables rejected."""
import json
import re
from pathlib import Path

import pytest

from whirlo.spec import SpecError, fmt_si, load_spec, parse_corner

CASES = Path(__file__).parent / "cases"
SPEC = Path(__file__).parent.parent / "spec" / "spec.toml"

BRIEF_ROWS = {  # the original brief's rows and its figures: none may be removed or re-worded
    "supply_v": "1.8 V +/-10 %", "temp_c": "-40 to 125 C", "t_valid": "<= 250 us",
    "rn_start_x_esr": ">= 5x ESR", "i_steady": "<= 150 uA", "vxin_pp": "0.4 to 0.8 Vpp",
    "i_leak_dis": "<= 50 nA at 27 C", "duty_pct": "45 to 55 %", "area_mm2": "<= 0.04 mm2",
}


def test_limits_are_frozen():
    golden = json.loads((CASES / "frozen_limits.json").read_text())
    spec = load_spec()
    now = {r.id: {"min": r.min, "max": r.max, "unit": r.unit, "brief": r.brief} for r in spec.rows}
    removed = set(golden) - set(now)
    assert not removed, f"spec rows removed: {sorted(removed)}"
    changed = {k: (golden[k], now[k]) for k in golden if golden[k] != now[k]}
    assert not changed, ("frozen limits changed (write the engineering reason in the row and update "
                         f"tests/cases/frozen_limits.json in the same commit): {changed}")


def test_every_brief_row_with_its_figure():
    spec = load_spec()
    for rid, brief in BRIEF_ROWS.items():
        assert spec.row(rid).brief == brief
        assert len(spec.row(rid).reason) > 20


def test_freeze_check_catches_a_change(tmp_path):
    text = SPEC.read_text().replace("max = 150e-6", "max = 200e-6")
    changed = tmp_path / "spec.toml"
    changed.write_text(text)
    golden = json.loads((CASES / "frozen_limits.json").read_text())
    assert load_spec(changed).row("i_steady").max != golden["i_steady"]["max"]


@pytest.mark.parametrize("edit, message", [
    (("scope = \"block\"", "scope = \"chip\""), "scope must be one of"),
    (("max = 0.04\n", "max = \"small\"\n"), "must be a finite number"),
    (("min = 0.4\nmax = 0.8", "min = 0.9\nmax = 0.8"), "exceeds max"),
    (("id = \"duty_pct\"", "id = \"vxin_pp\""), "duplicate row ids"),
    (("bench = \"tb_jitter (trnoise sized from .noise)\"\n", ""), "missing bench"),
    (("\n[design]\n", "\n[desgn]\n"), "needs a [design] table"),
    (("id = \"e_start\"", "id = \"e_start\"\nlimit = 3"), "unknown keys"),
])
def test_malformed_spec_rejected(tmp_path, edit, message):
    text = SPEC.read_text()
    assert edit[0] in text
    bad = tmp_path / "spec.toml"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(SpecError, match=re.escape(message)):
        load_spec(bad)


def test_unparsable_spec(tmp_path):
    bad = tmp_path / "spec.toml"
    bad.write_text("[[row]\nid=")
    with pytest.raises(SpecError, match="cannot read spec file"):
        load_spec(bad)


def test_corner_labels():
    assert parse_corner("ss/125C/1.62V") == ("ss", 125.0, 1.62)
    assert parse_corner("ff/-40C/1.98V") == ("ff", -40.0, 1.98)
    with pytest.raises(SpecError):
        parse_corner("ss/hot")


def test_fmt_si():
    assert fmt_si(150e-6, "A") == "150 uA"
    assert fmt_si(0.04, "mm2") == "0.04 mm2"
    assert fmt_si(500e-6, "s") == "500 us"
