"""ptat_bias layout (netlist-driven block generator): DRC-clean in KLayout (mr deck, feol/beol/
offgrid) and Magic drc(full), LVS-clean against netlist/ptat_bias.spice itself, the PTAT core in
common centroid; a planted fault (N1 drawn at another width, breaking the 1:8 ratio) fails LVS."""
import pytest

from whirlo.layout import ptat_bias as P
from whirlo.layout.flat import flat_devices, reference
from whirlo.verify.layout_geom import edge_pins_ok
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = 1300.0              # measured 1169 um^2 (2153 with the first generator)


@pytest.fixture(scope="module")
def drawn():
    return P.ptat_bias()


def test_drc_and_lvs_clean(drawn):
    (row,) = signoff([drawn], do_drc=True, do_lvs=True, tag="test_ptat_bias")
    assert row.klayout == 0, row.line()
    assert row.magic == 0, row.line()          # includes LU.2 (tap distance)
    assert row.lvs.ok, row.lvs.reasons
    assert 500.0 < row.area_um2 < AREA_MAX_UM2, row.line()


def test_reference_and_pins_are_the_netlist(drawn):
    ports, _ = flat_devices("ptat_bias")
    assert drawn.spice == reference("ptat_bias")
    assert edge_pins_ok(drawn, ports) == []


def test_core_is_common_centroid():
    row = [e.strip("[]") for e in P.PLAN[0].bottom[:3]]
    assert row == ["XN2:2", "XN1", "XN2:2"]


def test_lvs_catches_a_wrong_lvt_width():
    (row,) = signoff([P.ptat_bias(faults={"XN1": {"w": 3.5}})], do_drc=False, do_lvs=True,
                     tag="test_ptat_fault")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons
