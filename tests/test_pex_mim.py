"""Post-layout MiM corrections, pure parts: the met4-over-plate term paired with each MiM device of an
extracted netlist (whirlo/verify/pex_mim.py), and the substrate label of a tap-less cell moved apart from its
metal VSS (pex.substrate_apart). Each shown failing on a planted fault."""
import gdstk
import pytest

from whirlo.layout import rules as R
from whirlo.layout.geom import Drawn, rect, sub_label
from whirlo.verify.pex import GROUND, SUBSTRATE, substrate_apart
from whirlo.verify.pex_mim import MimMatchError, capm_areas, mim_devices, net_of, overlap_pairs

NET = """X0 XIN.t1 VSS.t5 sky130_fd_pr__cap_mim_m3_1 l=20 w=10
X1 NT0.t0 VSS.t0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""
F = 84e-18


def _cell(m4_over_big: float) -> gdstk.Cell:
    c = gdstk.Cell("t")
    rect(c, "capm", (0.0, 0.0, 10.0, 20.0))
    rect(c, "met4", (0.0, 0.0, 10.0, 20.0 * m4_over_big))
    rect(c, "capm", (20.0, 0.0, 24.0, 4.0))
    rect(c, "met4", (20.0, 0.0, 24.0, 4.0))
    return c


def test_devices_and_nets():
    assert net_of("XIN.t1") == "XIN" and net_of("VSS.n12") == "VSS" and net_of("a_93_117#") == "a_93_117#"
    assert mim_devices(NET.splitlines()) == [("XIN", "VSS", 10.0, 20.0), ("NT0", "VSS", 4.0, 4.0)]


def test_pairs_by_size():
    pairs = overlap_pairs(mim_devices(NET.splitlines()), capm_areas(_cell(0.5)), F)
    assert pairs[("XIN", "VSS")] == pytest.approx(100 * F)
    assert pairs[("NT0", "VSS")] == pytest.approx(16 * F)


def test_pairs_refuse_a_missized_plate():
    """Planted: the 10 x 20 plate drawn 10 x 18 - no capm of the device's size, refused by name."""
    c = gdstk.Cell("t")
    rect(c, "capm", (0.0, 0.0, 10.0, 18.0))
    rect(c, "capm", (20.0, 0.0, 24.0, 4.0))
    with pytest.raises(MimMatchError, match="10.0 x 20.0"):
        overlap_pairs(mim_devices(NET.splitlines()), capm_areas(c), F)
    with pytest.raises(MimMatchError, match="without a MiM device"):
        overlap_pairs(mim_devices(NET.splitlines()[:1]), capm_areas(_cell(1.0)), F)


def test_equal_plates_with_unequal_met4_are_refused():
    c = gdstk.Cell("t")
    for x, frac in ((0.0, 1.0), (20.0, 0.5)):
        rect(c, "capm", (x, 0.0, x + 4.0, 4.0))
        rect(c, "met4", (x, 0.0, x + 4.0, 4.0 * frac))
    devs = [("A", "VSS", 4.0, 4.0), ("B", "VSS", 4.0, 4.0)]
    with pytest.raises(MimMatchError, match="different met4"):
        overlap_pairs(devs, capm_areas(c), F)


def _labels(d: Drawn) -> set:
    return {(lb.text, lb.layer, lb.texttype) for lb in d.cell.labels}


def test_substrate_label_moves_apart_only_without_a_tap():
    c = gdstk.Cell("bank")
    rect(c, "met2", (0.0, 0.0, 1.0, 1.0))
    sub_label(c, GROUND, (0.0, 0.0, 1.0, 1.0))
    d = Drawn(c, {}, "")
    out = substrate_apart(d)
    assert (SUBSTRATE, *R.SUB_PIN) in _labels(out) and (GROUND, *R.SUB_PIN) not in _labels(out)
    assert (GROUND, *R.SUB_PIN) in _labels(d)                       # the drawn cell is not changed
    rect(c, "tap", (2.0, 0.0, 3.0, 1.0))                            # planted: a tap ties the substrate
    assert substrate_apart(Drawn(c, {}, "")).cell is c
