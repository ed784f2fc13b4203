"""rms_det layout (netlist-driven block generator): DRC-clean in KLayout (mr deck, feol/beol/offgrid)
and Magic drc(full), LVS-clean against netlist/rms_det.spice itself, its four MiMs (CS CP CR2 CQ2)
over the cell's own devices and nothing else above met2, matched placement; planted faults (a replica half drawn at another width, a filter resistor
drawn short) fail LVS with property errors."""
import pytest

from whirlo.layout import rms_det as D
from whirlo.layout.flat import flat_devices, reference
from whirlo.verify.signoff import signoff
from whirlo.verify.layout_geom import above_met2_outside_mims, capm_boxes, device_outline, edge_pins_ok

AREA_MAX_UM2 = 5800.0              # measured 5502 um^2 (5789 when ten MiMs lay over the devices)
CAPM_UM2 = 1418.0                  # 2 x 15^2 + 2 x 22^2: the netlist's MiMs (CS CP CR2 CQ2)


@pytest.fixture(scope="module")
def drawn():
    return D.rms_det()


def test_drc_and_lvs_clean(drawn):
    (row,) = signoff([drawn], do_drc=True, do_lvs=True, tag="test_rms_det")
    assert row.klayout == 0, row.line()
    assert row.magic == 0, row.line()          # includes LU.2 (tap distance)
    assert row.lvs.ok, row.lvs.reasons
    assert 3000.0 < row.area_um2 < AREA_MAX_UM2, row.line()


def test_reference_and_pins_are_the_netlist(drawn):
    ports, _ = flat_devices("rms_det")
    assert drawn.spice == reference("rms_det")
    assert edge_pins_ok(drawn, ports) == []


def test_mims_sit_over_the_devices(drawn):
    caps = capm_boxes(drawn.cell)
    assert abs(sum((b[2] - b[0]) * (b[3] - b[1]) for b in caps) - CAPM_UM2) < 1.0
    x0, y0, x1, y1 = device_outline(drawn.cell)
    assert all(x0 <= c[0] and c[2] <= x1 and y0 <= c[1] and c[3] <= y1 for c in caps)
    assert above_met2_outside_mims(drawn.cell) == []


def test_lvt_row_is_common_centroid():
    row = [e.strip("[]") for e in D.PAIR]
    assert row == row[::-1] and row[0] == "XM1:2"
    i = D.PLAN[0].bottom.index(D.PAIR[0])
    assert D.PLAN[0].bottom[i:i + len(D.PAIR)] == D.PAIR


def test_lvs_catches_a_replica_half_of_other_width():
    (row,) = signoff([D.rms_det(faults={"XM2": {"w": 2.0}})], do_drc=False, do_lvs=True,
                     tag="test_rms_fault_w")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons


def test_lvs_catches_a_short_filter_resistor():
    (row,) = signoff([D.rms_det(faults={"XRF2": {"l": 64.0}})], do_drc=False, do_lvs=True,
                     tag="test_rms_fault_r")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons
