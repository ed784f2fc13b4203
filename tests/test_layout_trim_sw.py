"""trim_sw layout (netlist-driven block generator, the gate inverters flattened): DRC-clean in KLayout (mr
deck, feol/beol/offgrid) and Magic drc(full), LVS-clean against netlist/trim_sw.spice with lg_inv, pins at the
edge, nothing above met2 (it lies under plate T3 in the top); a planted fault (bit 4's nfet drawn with narrower
fingers) fails LVS."""
import pytest

from whirlo.layout import trim_sw as S
from whirlo.layout.flat import flat_devices, reference
from whirlo.verify.layout_geom import edge_pins_ok, layers_above_met2
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = 2200.0              # measured 1984 um^2, 52.2 x 38.1 um


@pytest.fixture(scope="module")
def drawn():
    return S.trim_sw()


def test_drc_and_lvs_clean(drawn):
    (row,) = signoff([drawn], do_drc=True, do_lvs=True, tag="test_trim_sw_layout")
    assert row.klayout == 0, row.line()
    assert row.magic == 0, row.line()
    assert row.lvs.ok, row.lvs.reasons
    assert 500.0 < row.area_um2 < AREA_MAX_UM2, row.line()


def test_reference_and_pins_are_the_netlist(drawn):
    ports, _ = flat_devices(S.CELL)
    assert drawn.spice == reference(S.CELL)
    assert "lg_inv" in drawn.spice
    assert edge_pins_ok(drawn, ports) == []


def test_nothing_above_met2(drawn):
    assert layers_above_met2(drawn.cell) == []


def test_lvs_catches_a_narrow_gate():
    (row,) = signoff([S.trim_sw(faults={"XSN4": {"w": 2.0}})], do_drc=False, do_lvs=True,
                     tag="test_trim_sw_fault_w")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons
