"""The LVS wrapper passes a matching cell and FAILS on a W mismatch, a shorted net, a missing
pin, and a device-less cell that gained a device or lost a pin."""
import json

import pytest

from whirlo.layout.catalog import library
from whirlo.layout.geom import Drawn
from whirlo.layout.mos import nfet_01v8
from whirlo.layout.tap import tap_cell
from whirlo.pdk import build_dir
from whirlo.verify.extract import extract
from whirlo.verify.lvs import judge, lvs

GOOD = "nfet_w1_l0p15_nf2"


def without_pin(d: Drawn, pin: str, name: str) -> Drawn:
    """Copy of a cell with every label of `pin` removed (the shape stays, the port is gone)."""
    cell = d.cell.copy(name)
    cell.remove(*[lab for lab in cell.labels if lab.text == pin])
    return Drawn(cell, {k: v for k, v in d.pins.items() if k != pin}, d.spice.replace(GOOD, name))


@pytest.fixture(scope="module")
def extracted():
    good = nfet_01v8(1.0, 0.15, 2)
    nopin = without_pin(good, "G", "fault_no_g")
    tap = tap_cell(2.0, "p")
    path = build_dir("test_lvs") / "lvs_cases.gds"
    library([good.cell, nopin.cell, tap.cell]).write_gds(path)
    nets = extract(path, [GOOD, "fault_no_g", tap.cell.name], "lvs")
    return {"good": good, "nopin": nopin, "tap": tap, "nets": nets}


def ref(text: str, tag: str):
    path = build_dir("test_lvs") / f"{tag}.spice"
    path.write_text(text)
    return path


def test_matching_cell_passes(extracted):
    res = lvs(extracted["nets"][GOOD], GOOD, ref(extracted["good"].spice, "good"))
    assert res.ok, res.reasons


def test_width_mismatch_is_a_property_failure(extracted):
    text = extracted["good"].spice.replace("W=2 ", "W=2.4 ")
    assert text != extracted["good"].spice
    res = lvs(extracted["nets"][GOOD], GOOD, ref(text, "w_mismatch"), tag="w_mismatch")
    assert not res.ok
    assert any("propert" in r for r in res.reasons), res.reasons


def test_shorted_net_fails(extracted):
    text = extracted["good"].spice.replace("XM1 D G S B", "XM1 D G D B")
    res = lvs(extracted["nets"][GOOD], GOOD, ref(text, "short"), tag="short")
    assert not res.ok and res.reasons


def test_missing_pin_fails(extracted):
    res = lvs(extracted["nets"]["fault_no_g"], "fault_no_g",
              ref(extracted["nopin"].spice, "nopin"), tag="nopin")
    assert not res.ok
    assert any("pin" in r for r in res.reasons), res.reasons


def test_device_less_cell_checks_pins(extracted):
    tap = extracted["tap"]
    name = tap.cell.name
    assert lvs(extracted["nets"][name], name, ref(tap.spice, "tap")).ok
    bad = lvs(extracted["nets"][name], name, ref(tap.spice.replace("VSUB", "GND"), "tap_pin"))
    assert not bad.ok and "pin" in bad.reasons[0]
    fake = f".subckt {name} VSUB\nXR1 VSUB VSUB res\n.ends\n"
    layout = ref(fake, "tap_with_device")
    bad = lvs(layout, name, ref(tap.spice, "tap_ref"))
    assert not bad.ok and "device" in bad.reasons[0]


def _report(tmp_path, entry: dict, text: str):
    js, out = tmp_path / "r.json", tmp_path / "r.out"
    js.write_text(json.dumps([entry]))
    out.write_text(text)
    return judge(js, out)


def test_judge_reads_property_errors_behind_a_unique_match(tmp_path):
    entry = {"name": ["a", "a"], "devices": [[["n", 1]], [["n", 1]]], "nets": [4, 4],
             "badnets": [], "badelements": [], "pins": [["A"], ["A"]]}
    ok = _report(tmp_path, entry, "Final result: Circuits match uniquely.\n")
    assert ok.ok
    bad = _report(tmp_path, {**entry, "properties": [["w", 2, 3]]},
                  "Final result: Circuits match uniquely.\nProperty errors were found.\n")
    assert not bad.ok and len(bad.reasons) == 2
    pins = _report(tmp_path, {**entry, "pins": [["A"], ["(no matching pin)"]]},
                   "Final result: Top level cell failed pin matching.\n")
    assert not pins.ok and len(pins.reasons) == 3
