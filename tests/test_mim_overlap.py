"""Magic's met4-over-plate term (whirlo/verify/mim_overlap.py): coefficient read from the tech file, met4
area over a plate, subtraction from an extracted netlist; each on synthetic input, with its failure."""
import gdstk
import pytest

from whirlo.layout.geom import rect
from whirlo.pdk import pdk_path
from whirlo.verify.mim_overlap import met4_over, overlap_f_per_um2, remove_overlap

TECH = """tech
end
extract
 style ngspice variants ()
 defaultoverlap     allm4 metal4 allm3 metal3 84.03
 defaultoverlap     allm4 metal4 allm3 metal3 57.6
end
"""


def test_coefficient_is_the_first_extract_style(tmp_path):
    t = tmp_path / "x.tech"
    t.write_text(TECH)
    assert overlap_f_per_um2(t) == pytest.approx(84.03e-18)
    t.write_text(TECH.replace("allm3 metal3", "allm2 metal2"))
    with pytest.raises(ValueError, match="defaultoverlap"):
        overlap_f_per_um2(t)


def test_kit_coefficient():
    assert overlap_f_per_um2(pdk_path("libs.tech", "magic", "sky130A.tech")) == pytest.approx(84.03e-18)


def test_met4_area_over_a_plate():
    c = gdstk.Cell("m4")
    rect(c, "met4", (0.0, 0.0, 10.0, 10.0))
    rect(c, "met4", (5.0, 5.0, 12.0, 12.0))          # overlapping shapes are counted once
    assert met4_over(c, (0.0, 0.0, 10.0, 10.0)) == pytest.approx(100.0)
    assert met4_over(c, (10.0, 10.0, 20.0, 20.0)) == pytest.approx(4.0)


NET = """.subckt b XIN VSS
X0 XIN VSS sky130_fd_pr__cap_mim_m3_1 l=60 w=56
C0 VSS XIN 0.28418p
C1 XIN VSUBS 8.2f
.ends
"""


def test_remove_overlap_subtracts_and_refuses_a_wrong_netlist():
    out = remove_overlap(NET, {("XIN", "VSS"): 0.2796e-12})
    line = next(x for x in out.splitlines() if x.startswith("C0"))
    assert float(line.split()[3]) == pytest.approx(4.58e-15, rel=1e-3)
    assert "C1 XIN VSUBS 8.2f" in out
    with pytest.raises(ValueError, match="no C line"):
        remove_overlap(NET, {("XOUT", "VSS"): 1e-15})
    with pytest.raises(ValueError, match="less than"):
        remove_overlap(NET, {("XIN", "VSS"): 1e-12})
