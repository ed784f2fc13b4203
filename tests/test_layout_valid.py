"""valid layout (netlist-driven block generator, logic gates flattened): DRC-clean in KLayout (mr
deck, feol/beol/offgrid) and Magic drc(full), LVS-clean against netlist/valid.spice with the logic
cells' files, pins at the edge, nothing above met2 (CT is a MOS capacitor), the input pair in common
centroid over four rows; a planted fault (the hysteresis unit MA2 drawn wider) fails LVS."""
import pytest

from whirlo.layout import valid as V
from whirlo.layout.flat import flat_devices, reference
from whirlo.verify.layout_geom import edge_pins_ok, layers_above_met2
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = 2700.0              # measured 2476 um^2, 40.5 x 61.1 um (2782 in two bands, 1636 with the W 0.42 pair)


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
    """The pair's four rows (bottom to top) each hold one quarter of A and one of B in the first two
    columns (MA2 only after them); A's (column, row) centroid is B's, and each side has two quarters in
    upright (bottom) rows and two in mirrored (top) rows; the rows are the plan's first two bands."""
    rows = [[e.strip("[]") for e in r] for r in V.PAIR_ROWS]
    assert len(rows) == 4
    assert [V.PLAN[0].bottom, V.PLAN[0].top, V.PLAN[1].bottom, V.PLAN[1].top] == V.PAIR_ROWS
    cells = {"XMA:4": [], "XMB:4": []}
    for r, names in enumerate(rows):
        assert sorted(names[:2]) == ["XMA:4", "XMB:4"] and all(n == "XMA2" for n in names[2:])
        for c, n in enumerate(names[:2]):
            cells[n].append((c, r))
    for axis in (0, 1):
        assert sum(p[axis] for p in cells["XMA:4"]) == sum(p[axis] for p in cells["XMB:4"])
    for n, ps in cells.items():
        assert sorted(r % 2 for _, r in ps) == [0, 0, 1, 1], n


def test_lvs_catches_a_hysteresis_unit_of_other_width():
    (row,) = signoff([V.valid(faults={"XMA2": {"w": 0.84}})], do_drc=False, do_lvs=True,
                     tag="test_valid_fault_w")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons
