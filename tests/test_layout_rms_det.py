"""rms_det layout (netlist-driven block generator): DRC-clean in KLayout (mr deck, feol/beol/offgrid)
and Magic drc(full), LVS-clean against netlist/rms_det.spice itself, its six MiMs at one edge with
nothing under them but met2 (capm.10) and nothing else above met2, matched placement; planted faults (a replica half drawn at another width, a filter resistor
drawn short) fail LVS with property errors."""
import pytest

from whirlo.layout import rms_det as D
from whirlo.layout.flat import flat_devices, reference
from whirlo.verify.signoff import signoff
from whirlo.verify.capm_straddle import count
from whirlo.verify.layout_geom import above_met2_outside_mims, capm_boxes, covered_fraction, edge_pins_ok

AREA_MAX_UM2 = 7600.0              # measured 7227 um^2 (5789 with ten MiMs over the devices, capm.10 broken)
CAPM_UM2 = 2386.0                  # 2 x 15^2 + 4 x 22^2: the netlist's MiMs (CS CP CR2 CQ2 DS DV)


@pytest.fixture(scope="module")
def drawn():
    return D.rms_det()


def test_drc_and_lvs_clean(drawn):
    (row,) = signoff([drawn], do_drc=True, do_lvs=True, tag="test_rms_det")
    assert row.klayout == 0, row.line()
    assert row.magic == 0, row.line()          # includes LU.2 (tap distance)
    assert row.lvs.ok, row.lvs.reasons
    assert CAPM_UM2 < row.area_um2 < AREA_MAX_UM2, row.line()


def test_reference_and_pins_are_the_netlist(drawn):
    ports, _ = flat_devices("rms_det")
    assert drawn.spice == reference("rms_det")
    assert edge_pins_ok(drawn, ports) == []


def test_mims_have_nothing_under_them(drawn):
    """The MiMs sit at one edge over met2 tracks only: no straddle (capm.10), no device, li1 or met1
    under a plate, nothing above met2 elsewhere. (test_layout_block plants a cap beside the rows;
    whirlo/verify/capm_straddle's own tests plant a straddling line.)"""
    caps = capm_boxes(drawn.cell)
    assert abs(sum((b[2] - b[0]) * (b[3] - b[1]) for b in caps) - CAPM_UM2) < 1.0
    flat = drawn.cell.copy("rms_det_flat").flatten()
    assert count(flat) == 0
    for layer in ("diff", "poly", "li1", "met1"):
        assert covered_fraction(flat, layer, caps) == 0.0, layer
    assert above_met2_outside_mims(drawn.cell) == []


def test_a_mim_over_the_rows_is_caught():
    """Planted: the coupler's band drawn over the resistor band instead of beside it."""
    import dataclasses
    from whirlo.layout.block import block
    plan = [D.PLAN[1], dataclasses.replace(D.PLAN[2], caps=D.PLAN[0].caps, caps_over=True), *D.PLAN[3:]]
    d = block("rms_det", plan, "rms_det_planted")
    flat = d.cell.copy("rms_det_planted_flat").flatten()
    assert covered_fraction(flat, "diff", capm_boxes(d.cell)) > 0.0


def test_lvt_row_is_common_centroid():
    row = [e.strip("[]") for e in D.PAIR]
    assert row == row[::-1] and row[0] == "XM1:2"
    (band,) = [b for b in D.PLAN if D.PAIR[0] in b.bottom]
    i = band.bottom.index(D.PAIR[0])
    assert band.bottom[i:i + len(D.PAIR)] == D.PAIR


def test_lvs_catches_a_replica_half_of_other_width():
    (row,) = signoff([D.rms_det(faults={"XM2": {"w": 2.0}})], do_drc=False, do_lvs=True,
                     tag="test_rms_fault_w")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons


def test_lvs_catches_a_short_filter_resistor():
    (row,) = signoff([D.rms_det(faults={"XRF2": {"l": 64.0}})], do_drc=False, do_lvs=True,
                     tag="test_rms_fault_r")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons
