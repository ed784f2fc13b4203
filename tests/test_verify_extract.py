"""Parasitic extraction: C-only adds capacitors only, R+C adds resistor networks as well."""
import pytest

from whirlo.layout.catalog import library
from whirlo.layout.mim import cap_mim_m3_1
from whirlo.layout.mos import nfet_01v8
from whirlo.pdk import build_dir
from whirlo.verify.extract import extract
from whirlo.verify.lvs import subckt_summary


@pytest.fixture(scope="module")
def gds():
    path = build_dir("test_extract") / "pex.gds"
    library([nfet_01v8(2.0, 0.15, 1).cell, cap_mim_m3_1(10.0, 10.0).cell]).write_gds(path)
    return path


def _count(netlist, cell, prefix):
    return sum(1 for line in subckt_summary(netlist, cell)[1] if line[0].upper() == prefix)


def test_c_only_extraction_has_caps_no_resistors(gds):
    nets = extract(gds, ["nfet_w2_l0p15_nf1", "mim_w10_l10"], "c")
    fet = nets["nfet_w2_l0p15_nf1"]
    assert fet.name == "nfet_w2_l0p15_nf1_c.spice"
    assert 3 <= _count(fet, "nfet_w2_l0p15_nf1", "C") <= 30
    assert _count(fet, "nfet_w2_l0p15_nf1", "R") == 0
    ports, _ = subckt_summary(nets["mim_w10_l10"], "mim_w10_l10")
    assert sorted(ports) == ["C0", "C1", "VSUB"]        # substrate is a port, not floating


def test_rc_extraction_adds_resistor_network(gds):
    nets = extract(gds, ["nfet_w2_l0p15_nf1"], "rc")
    fet = nets["nfet_w2_l0p15_nf1"]
    assert 10 <= _count(fet, "nfet_w2_l0p15_nf1", "R") <= 500
    assert _count(fet, "nfet_w2_l0p15_nf1", "C") >= 3
    assert _count(fet, "nfet_w2_l0p15_nf1", "X") == 1
