"""amp_loop layout (netlist-driven block generator): DRC-clean in KLayout (mr deck, feol/beol/offgrid)
and Magic drc(full), LVS-clean against netlist/amp_loop.spice itself, pins at the edge, matched
pairs side by side; planted faults (an OTA input device of another width, MC's drain left unrouted)
fail LVS."""
import pytest

from whirlo.layout import amp_loop as A
from whirlo.layout.flat import flat_devices, reference
from whirlo.verify.layout_geom import edge_pins_ok
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = 3000.0              # measured 2829 um^2 (no MiM left in the proportional loop)


@pytest.fixture(scope="module")
def drawn():
    return A.amp_loop()


def test_drc_and_lvs_clean(drawn):
    (row,) = signoff([drawn], do_drc=True, do_lvs=True, tag="test_amp_loop")
    assert row.klayout == 0, row.line()
    assert row.magic == 0, row.line()
    assert row.lvs.ok, row.lvs.reasons
    assert 1000.0 < row.area_um2 < AREA_MAX_UM2, row.line()


def test_reference_and_pins_are_the_netlist(drawn):
    ports, _ = flat_devices("amp_loop")
    assert drawn.spice == reference("amp_loop")
    assert edge_pins_ok(drawn, ports) == []


def test_matched_pairs_side_by_side():
    rows = [b.top for b in A.PLAN] + [b.bottom for b in A.PLAN]
    for a, b in (("XMA", "XMB"), ("XM3", "XM4"), ("XMCB", "XMC")):
        assert any(a in r and r.index(b) == r.index(a) + 1 for r in rows), (a, b)


def test_lvs_catches_an_input_device_of_other_width():
    (row,) = signoff([A.amp_loop(faults={"XMA": {"w": 3.5}})], do_drc=False, do_lvs=True,
                     tag="test_amp_fault_w")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons


def test_lvs_catches_a_missing_connection():
    (row,) = signoff([A.amp_loop(faults={"XMC": {"drop": "D"}})], do_drc=False, do_lvs=True,
                     tag="test_amp_fault_open")
    assert not row.lvs.ok and row.lvs.reasons
