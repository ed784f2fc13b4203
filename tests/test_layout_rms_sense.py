"""rms_sense layout (netlist-driven block generator): DRC-clean in KLayout (mr deck, feol/beol/offgrid) and
Magic drc(full), LVS-clean against netlist/rms_sense.spice itself, its two MiMs in a band of their own with
nothing under them (capm.10) and nothing else above met2; the netlist is rms_det's sensing half device for
device (so the readback's two detectors match); planted faults (the diode drawn at another width, a sizing
drift between the two netlists) are caught."""
import pytest

from whirlo.layout import rms_sense as S
from whirlo.layout.flat import flat_devices, reference
from whirlo.verify.capm_straddle import count
from whirlo.verify.layout_geom import above_met2_outside_mims, capm_boxes, covered_fraction, edge_pins_ok
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = 2100.0              # measured 1895 um^2 (44.2 x 42.9 um)
SENSE = ("XCS", "XCP", "XB1", "XM1", "XRF1", "XCF1")   # rms_det's sensing half, by instance name


@pytest.fixture(scope="module")
def drawn():
    return S.rms_sense()


def test_drc_and_lvs_clean(drawn):
    (row,) = signoff([drawn], do_drc=True, do_lvs=True, tag="test_rms_sense")
    assert row.klayout == 0, row.line()
    assert row.magic == 0, row.line()
    assert row.lvs.ok, row.lvs.reasons
    assert 500.0 < row.area_um2 < AREA_MAX_UM2, row.line()


def test_reference_and_pins_are_the_netlist(drawn):
    ports, _ = flat_devices("rms_sense")
    assert drawn.spice == reference("rms_sense")
    assert edge_pins_ok(drawn, ports) == []


def test_mims_have_nothing_under_them(drawn):
    _, devs = flat_devices("rms_sense")
    mim = sum(d.w * d.l for d in devs.values() if d.kind == "mim")
    caps = capm_boxes(drawn.cell)
    assert abs(sum((b[2] - b[0]) * (b[3] - b[1]) for b in caps) - mim) < 1.0
    flat = drawn.cell.copy("rms_sense_flat").flatten()
    assert count(flat) == 0
    for layer in ("diff", "poly", "li1", "met1"):
        assert covered_fraction(flat, layer, caps) == 0.0, layer
    assert above_met2_outside_mims(drawn.cell) == []


def sizes(devs: dict) -> dict:
    """{instance: (kind, W, L, fingers)} of the sensing half's devices."""
    return {n: (devs[n].kind, devs[n].w, devs[n].l, devs[n].count) for n in SENSE}


def test_netlist_is_rms_det_sensing_half():
    """Same kind and size, device for device; the connections differ only where the netlist says why
    (the diode's source on VSS, not on the divider tap VS)."""
    _, sense = flat_devices("rms_sense")
    _, det = flat_devices("rms_det")
    assert set(sense) == set(SENSE)
    assert sizes(sense) == sizes(det)
    assert sense["XM1"].nodes[2] == "VSS" and det["XM1"].nodes[2] == "VS"


def test_size_check_catches_a_drift():
    """Planted: rms_det's diode resized, rms_sense not."""
    from dataclasses import replace
    _, sense = flat_devices("rms_sense")
    _, det = flat_devices("rms_det")
    det["XM1"] = replace(det["XM1"], w=det["XM1"].w * 2)
    assert sizes(sense) != sizes(det)


def test_lvs_catches_a_diode_of_other_width():
    (row,) = signoff([S.rms_sense(faults={"XM1": {"w": 2.5}})], do_drc=False, do_lvs=True,
                     tag="test_rms_sense_fault_w")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons
