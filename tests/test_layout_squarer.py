"""squarer layout: sized from netlist/squarer.spice, DRC-clean (KLayout mr deck feol/beol/offgrid,
Magic drc(full)), hierarchical LVS-clean (lg_inv / lg_nor2 instances) against squarer.spice +
lg_inv.spice + lg_nor2.spice; the coupling MiM sits over RF and the replica/stage nfets; planted
faults (stage-1 pfet drawn at another width, stage-2 nfet gate left unrouted) fail LVS.
Checks run in build/test_squarer_layout/ (own extraction folder)."""
import pytest

from whirlo.layout import rules as R
from whirlo.layout import squarer as S
from whirlo.layout import xo_boost as X
from whirlo.layout.geom import bbox
from whirlo.layout.netparse import circuit_text, netlist_path
from whirlo.verify.drc_klayout import drc_klayout
from whirlo.verify.drc_magic import drc_magic
from whirlo.verify.cell_check import lvs_cell, write_cell

AREA_MAX_UM2 = 1500.0              # measured 1410 um^2 (47.64 x 29.60 um): CC 20 x 20 um, stage 1 x8, stage 2 x4 (was 986)


def _write(d, tag):
    return write_cell(d, "test_squarer_layout", tag)


def _lvs(d, tag):
    """Extraction in a folder of our own, then netgen against the drawn reference."""
    return lvs_cell(d, "test_squarer_layout", tag, "squarer")


@pytest.fixture(scope="module")
def drawn():
    return S.squarer()


def _boxes(cell, layer):
    lay, dt = R.DRAW[layer]
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]


def test_drc_clean(drawn):
    _, gds, _ = _write(drawn, "drc")
    k = drc_klayout(gds, drawn.cell.name, tag="test_squarer_layout")
    m = drc_magic(gds, [drawn.cell.name], tag="test_squarer_layout")[drawn.cell.name]
    assert k.count == 0, k.by_rule
    assert m.count == 0, m.by_rule


def test_hierarchical_lvs_clean(drawn):
    text = netlist_path("squarer").read_text()
    assert "sky130_fd_pr__res_xhigh_po_0p35 L=34" in text      # the width-specific kit device
    assert drawn.spice.startswith(circuit_text(netlist_path("squarer")))
    for c in ("lg_inv", "lg_nor2"):
        assert circuit_text(netlist_path(c)) in drawn.spice
    assert sorted(r.cell.name for r in drawn.cell.references) == ["lg_inv", "lg_inv", "lg_nor2"]
    res = _lvs(drawn, "good")
    assert res.ok, res.reasons


def test_area_and_pins(drawn):
    x0, y0, x1, y1 = bbox(drawn.cell)
    assert 300.0 < (x1 - x0) * (y1 - y0) < AREA_MAX_UM2
    assert sorted(drawn.pins) == sorted(["VDD", "VSS", "EN", "XOUT", "CLK"])
    assert drawn.pins["XOUT"].layer == "met4"


def test_cap_sits_over_the_resistor_and_devices(drawn):
    """The 15 x 15 capm covers every resistor body (poly_res) and lies over diffusion; no via2
    under it."""
    (capm,) = _boxes(drawn.cell, "capm")
    (cx0, cy0), (cx1, cy1) = capm
    side = X.device_lines("squarer")["XCC"]["w"]
    assert abs(cx1 - cx0 - side) < 1e-6
    res = _boxes(drawn.cell, "poly_res")
    assert len(res) >= 2
    for (x0, y0), (x1, y1) in res:
        assert cx0 <= x0 and x1 <= cx1 and cy0 <= y0 and y1 <= cy1
    diff = [b for b in _boxes(drawn.cell, "diff") if cx0 <= b[0][0] and b[1][0] <= cx1]
    assert len(diff) >= 3
    for (x0, y0), (x1, y1) in _boxes(drawn.cell, "via2"):
        assert x1 < cx0 or x0 > cx1 or y1 < cy0 or y0 > cy1


def test_lvs_catches_a_stage_pfet_of_other_width():
    fw, _ = X.fingers(X.device_lines("squarer")["XP1"])
    res = _lvs(S.squarer(faults={"XP1": fw - 0.2}), "badw")
    assert not res.ok and any("propert" in r for r in res.reasons), res.reasons


def test_lvs_catches_a_missing_connection():
    res = _lvs(S.squarer(drop=("XN2", "G")), "open")
    assert not res.ok and res.reasons
