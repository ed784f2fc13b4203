"""Control logic layout: lg_inv, lg_nor2, xo_ctrl are DRC-clean (KLayout mr + Magic full) and
LVS-clean against the netlists the benches simulate; pins sit at the cell edge; LVS FAILS when one
connection of xo_ctrl is deleted (planted fault); the gates follow their netlist's sizes."""
import gdstk
import pytest

from whirlo.layout import rules as R
from whirlo.layout.catalog import library
from whirlo.layout.geom import bbox
from whirlo.layout.lg_inv import lg_inv
from whirlo.layout.lg_nor2 import lg_nor2
from whirlo.layout.netparse import circuit_text, netlist_path
from whirlo.layout.xo_ctrl import xo_ctrl
from whirlo.pdk import build_dir
from whirlo.verify.extract import extract
from whirlo.verify.lvs import lvs, subckt_summary
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = {"lg_inv": 6.5, "lg_nor2": 8.5, "xo_ctrl": 95.0}   # measured 5.9 / 7.8 / 85.8
EDGE_TOL_UM = R.NWELL_ENC_NTAP + R.GRID   # the nwell overhang is the only thing beyond a pin


@pytest.fixture(scope="module")
def drawn():
    return {d.cell.name: d for d in (lg_inv(), lg_nor2(), xo_ctrl())}


@pytest.fixture(scope="module")
def rows(drawn):
    return {r.cell: r for r in signoff(list(drawn.values()), True, True, tag="test_logic")}


def test_drc_and_lvs_clean(rows):
    assert set(rows) == set(AREA_MAX_UM2)
    for name, r in rows.items():
        assert r.klayout == 0 and r.magic == 0, r.line()
        assert r.lvs.ok, (r.line(), r.lvs.reasons)
        assert 1.0 < r.area_um2 < AREA_MAX_UM2[name], r.line()


def test_reference_is_the_simulated_netlist(drawn):
    for name in ("lg_inv", "lg_nor2", "xo_ctrl"):
        assert circuit_text(netlist_path(name)) in drawn[name].spice


def test_pins_are_ports_on_metal_at_the_edge(drawn):
    for name, d in drawn.items():
        ports, _ = subckt_summary(netlist_path(name), name)
        assert sorted(d.pins) == sorted(ports), name
        x0, y0, x1, y1 = bbox(d.cell)
        for pin, p in d.pins.items():
            assert p.layer in ("met1", "met2"), (name, pin)
            gap = min(p.box[0] - x0, p.box[1] - y0, x1 - p.box[2], y1 - p.box[3])
            assert gap <= EDGE_TOL_UM, (name, pin, gap)


def test_missing_connection_in_xo_ctrl_fails_lvs(drawn):
    """Delete one via2 (BOOST track onto a NOR input): that NOR's B input floats."""
    good = drawn["xo_ctrl"].cell
    fault = good.copy("xo_ctrl_noconn")
    vias = [p for p in fault.polygons if (p.layer, p.datatype) == R.DRAW["via2"]]
    assert len(vias) == 6                   # BOOST: NOR output + five trim NOR inputs
    fault.remove(max(vias, key=lambda p: p.bounding_box()[0][0]))
    path = build_dir("test_logic") / "xo_ctrl_noconn.gds"
    library([fault]).write_gds(path)
    net = extract(path, [fault.name], "lvs")[fault.name]
    ref = build_dir("test_logic") / "xo_ctrl_ref.spice"
    ref.write_text(drawn["xo_ctrl"].spice)
    res = lvs(net, fault.name, ref, "xo_ctrl", tag="xo_ctrl_noconn")
    assert not res.ok and res.reasons


def test_gate_follows_its_netlist(tmp_path):
    """A changed netlist changes the drawing: nfet W 0.42 -> 0.36 is rejected (difftap.2),
    pfet W 0.84 -> 1.2 is drawn 1.2 um wide."""
    src = netlist_path("lg_inv").read_text()
    wide = tmp_path / "lg_inv.spice"
    wide.write_text(src.replace("W=0.84", "W=1.2"))
    d = lg_inv(wide)
    lay, dt = R.DRAW["diff"]
    heights = sorted(round(p.bounding_box()[1][1] - p.bounding_box()[0][1], 3)
                     for p in d.cell.polygons if (p.layer, p.datatype) == (lay, dt))
    assert heights == [0.42, 1.2]
    narrow = tmp_path / "lg_inv_n.spice"
    narrow.write_text(src.replace("W=0.42", "W=0.36"))
    with pytest.raises(ValueError):
        lg_inv(narrow)


def test_abutted_row_shares_rails(drawn):
    """Every gate of xo_ctrl sits on one row: instances abut (x of each = sum of widths before)."""
    refs = sorted(drawn["xo_ctrl"].cell.references, key=lambda r: r.origin[0])
    assert len(refs) == 12
    x = 0.0
    for ref in refs:
        assert abs(ref.origin[0] - x) < 1e-6 and ref.origin[1] == 0
        x += ref.cell.bounding_box()[1][0] - R.NWELL_ENC_NTAP
