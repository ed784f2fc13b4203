"""xo_chirp layout (netlist-driven block generator, logic gates flattened): DRC-clean in KLayout (mr deck,
feol/beol/offgrid) and Magic drc(full), LVS-clean against netlist/xo_chirp.spice with the logic cells' files,
pins at the edge; its MiMs right of their bands' rows with nothing under them (capm.10) and nothing else above
met2; the ring's pfets on the switched supply VDDR in an nwell of their own. Planted faults: the ramp resistor
drawn short and the pin short SH drawn narrower fail LVS with property errors."""
import pytest

from whirlo.layout import xo_chirp as X
from whirlo.layout.flat import flat_devices, reference
from whirlo.verify.capm_straddle import count
from whirlo.verify.layout_geom import above_met2_outside_mims, capm_boxes, covered_fraction, edge_pins_ok
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = 10000.0             # measured 9587 um^2 (77.5 x 123.7 um; 11111 with the MiMs in a band of their own)


@pytest.fixture(scope="module")
def drawn():
    return X.xo_chirp()


def test_drc_and_lvs_clean(drawn):
    (row,) = signoff([drawn], do_drc=True, do_lvs=True, tag="test_xo_chirp")
    assert row.klayout == 0, row.line()
    assert row.magic == 0, row.line()
    assert row.lvs.ok, row.lvs.reasons
    assert 3000.0 < row.area_um2 < AREA_MAX_UM2, row.line()


def test_reference_and_pins_are_the_netlist(drawn):
    ports, _ = flat_devices("xo_chirp")
    assert drawn.spice == reference("xo_chirp")
    assert "lg_nor2_ll" in drawn.spice and "lg_inv_ll" in drawn.spice and ".subckt lg_inv " in drawn.spice
    assert edge_pins_ok(drawn, ports) == []


def test_mims_have_nothing_under_them(drawn):
    _, devs = flat_devices("xo_chirp")
    mim = sum(d.w * d.l for d in devs.values() if d.kind == "mim")
    caps = capm_boxes(drawn.cell)
    assert abs(sum((b[2] - b[0]) * (b[3] - b[1]) for b in caps) - mim) < 1.0
    flat = drawn.cell.copy("xo_chirp_flat").flatten()
    assert count(flat) == 0
    for layer in ("diff", "poly", "li1", "met1"):
        assert covered_fraction(flat, layer, caps) == 0.0, layer
    assert above_met2_outside_mims(drawn.cell) == []


def test_lvs_catches_a_short_ramp_resistor():
    (row,) = signoff([X.xo_chirp(faults={"XRB1": {"l": 590.0}})], do_drc=False, do_lvs=True,
                     tag="test_xo_chirp_fault_r")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons


def test_lvs_catches_a_narrow_pin_short():
    (row,) = signoff([X.xo_chirp(faults={"XSH": {"w": 4.0}})], do_drc=False, do_lvs=True,
                     tag="test_xo_chirp_fault_w")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons
