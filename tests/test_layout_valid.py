"""valid layout (netlist-driven block generator, logic gates flattened): DRC-clean in KLayout (mr
deck, feol/beol/offgrid) and Magic drc(full), LVS-clean against netlist/valid.spice with the logic
cells' files, pins at the edge, nothing above met2 (CT is a MOS capacitor), the input pair in common
centroid; a planted fault (the hysteresis unit MA2 drawn wider) fails LVS."""
import pytest

from whirlo.layout import valid as V
from whirlo.layout.flat import flat_devices, reference
from whirlo.verify.layout_geom import edge_pins_ok, layers_above_met2
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = 3000.0              # measured 2782 um^2, 67.4 x 41.3 um (1636 with the W 0.42 pair)


@pytest.fixture(scope="module")
def drawn():
    return V.valid()


def test_drc_and_lvs_clean(drawn):
    (row,) = signoff([drawn], do_drc=True, do_lvs=True, tag="test_valid")
    assert row.klayout == 0, row.line()
    assert row.magic == 0, row.line()
    assert row.lvs.ok, row.lvs.reasons
    assert 500.0 < row.area_um2 < AREA_MAX_UM2, row.line()


def test_reference_and_pins_are_the_netlist(drawn):
    ports, _ = flat_devices("valid")
    assert drawn.spice == reference("valid")
    assert "lg_nor2" in drawn.spice and "lg_inv" in drawn.spice
    assert edge_pins_ok(drawn, ports) == []


def test_nothing_above_met2(drawn):
    """The cell may sit under the load bank's MiMs (test_layout_xo_boost plants a stray met3)."""
    assert layers_above_met2(drawn.cell) == []


def test_input_pair_is_common_centroid():
    """Each row of the pair holds A and B quarters on one centroid (so both rows together do)."""
    for row in (V.PAIR_TOP, V.PAIR_BOTTOM):
        names = [e.strip("[]") for e in row]
        pos = {n: [i for i, e in enumerate(names) if e == n] for n in ("XMA:4", "XMB:4")}
        assert len(pos["XMA:4"]) == len(pos["XMB:4"]) == 2
        assert sum(pos["XMA:4"]) == sum(pos["XMB:4"])


def test_lvs_catches_a_hysteresis_unit_of_other_width():
    (row,) = signoff([V.valid(faults={"XMA2": {"w": 0.84}})], do_drc=False, do_lvs=True,
                     tag="test_valid_fault_w")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons
