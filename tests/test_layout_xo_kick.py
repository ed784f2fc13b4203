"""xo_kick layout: sized from netlist/xo_kick.spice, DRC-clean (KLayout mr deck feol/beol/offgrid,
Magic drc(full)), hierarchical LVS-clean (lg_inv instances) against xo_kick.spice + lg_inv.spice;
crystal pins on wide metal; planted faults (pull-up drawn at another finger width, an inverter's
input via left out) fail LVS. Checks run in build/test_xo_kick/ (own extraction folder)."""
import pytest

from whirlo.layout import xo_boost as X
from whirlo.layout import xo_kick as K
from whirlo.layout.geom import bbox
from whirlo.layout.netparse import circuit_text, netlist_path
from whirlo.verify.drc_klayout import drc_klayout
from whirlo.verify.drc_magic import drc_magic
from whirlo.verify.cell_check import lvs_cell, write_cell

AREA_MAX_UM2 = 4000.0              # measured 3696 um^2 (74.1 x 49.9 um; MiMs over R1 R2), was 5318


def _write(d, tag):
    return write_cell(d, "test_xo_kick", tag)


def _lvs(d, tag):
    """Extraction in a folder of our own, then netgen against the drawn reference."""
    return lvs_cell(d, "test_xo_kick", tag, "xo_kick")


@pytest.fixture(scope="module")
def drawn():
    return K.xo_kick()


def test_drc_clean(drawn):
    _, gds, _ = _write(drawn, "drc")
    k = drc_klayout(gds, drawn.cell.name, tag="test_xo_kick")
    m = drc_magic(gds, [drawn.cell.name], tag="test_xo_kick")[drawn.cell.name]
    assert k.count == 0, k.by_rule
    assert m.count == 0, m.by_rule


def test_hierarchical_lvs_clean(drawn):
    assert drawn.spice.startswith(circuit_text(netlist_path("xo_kick")))
    assert circuit_text(netlist_path("lg_inv")) in drawn.spice
    assert sorted(r.cell.name for r in drawn.cell.references) == ["lg_inv"] * 3
    res = _lvs(drawn, "good")
    assert res.ok, res.reasons


def test_area_and_wide_crystal_pins(drawn):
    x0, y0, x1, y1 = bbox(drawn.cell)
    assert 1000.0 < (x1 - x0) * (y1 - y0) < AREA_MAX_UM2
    assert sorted(drawn.pins) == sorted(["XIN", "XOUT", "EN", "ENB", "VDD", "VSS"])
    for pin in ("XIN", "XOUT"):
        b = drawn.pins[pin].box
        assert b[2] - b[0] >= K.XPIN_W_UM - 1e-6, pin


def test_pull_up_size_comes_from_the_netlist():
    fw, n = X.fingers(X.device_lines("xo_kick")["XP1"])
    assert (fw * n, n) == (X.device_lines("xo_kick")["XP1"]["w"], 16)


def test_lvs_catches_a_pull_up_of_other_width():
    fw, _ = X.fingers(X.device_lines("xo_kick")["XP2"])
    res = _lvs(K.xo_kick(faults={"XP2": fw - 0.5}), "badw")
    assert not res.ok and any("propert" in r for r in res.reasons), res.reasons


def test_lvs_catches_a_missing_connection():
    res = _lvs(K.xo_kick(drop_via=True), "novia")
    assert not res.ok and res.reasons
