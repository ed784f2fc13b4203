"""xo_boost layout: drawn with the sizes of netlist/xo_boost.spice, DRC-clean (KLayout mr deck with
feol/beol/offgrid, Magic drc(full)), LVS-clean against that very file, the ramp MiM above the
devices; planted faults (boost device drawn at another finger width, IBST via left out) fail LVS.
Checks run in build/test_xo_boost/ (own extraction folder: no collision with parallel runs)."""
import re

import pytest

from whirlo.layout import rules as R
from whirlo.layout import xo_boost as X
from whirlo.layout.geom import bbox
from whirlo.layout.netparse import netlist_path
from whirlo.verify.drc_klayout import drc_klayout
from whirlo.verify.drc_magic import drc_magic
from whirlo.verify.cell_check import lvs_cell, write_cell

AREA_MAX_UM2 = 4300.0              # measured 4026 um^2 (4-row MB/MC arrays; 4711 with 2 rows), 1600 um^2 capm
CAP_SIDE_UM = 40.0


def _write(d, tag):
    return write_cell(d, "test_xo_boost", tag)


def _lvs(d, tag):
    """Extraction in a folder of our own, then netgen against the drawn reference."""
    return lvs_cell(d, "test_xo_boost", tag, "xo_boost")


@pytest.fixture(scope="module")
def drawn():
    return X.xo_boost()


def test_drc_clean(drawn):
    _, gds, _ = _write(drawn, "drc")
    k = drc_klayout(gds, drawn.cell.name, tag="test_xo_boost")
    m = drc_magic(gds, [drawn.cell.name], tag="test_xo_boost")[drawn.cell.name]
    assert k.count == 0, k.by_rule
    assert m.count == 0, m.by_rule


def test_lvs_clean_against_the_netlist_file(drawn):
    assert drawn.spice == netlist_path("xo_boost").read_text()
    res = _lvs(drawn, "good")
    assert res.ok, res.reasons


def test_area_and_pins(drawn):
    x0, y0, x1, y1 = bbox(drawn.cell)
    assert CAP_SIDE_UM ** 2 < (x1 - x0) * (y1 - y0) < AREA_MAX_UM2
    assert sorted(drawn.pins) == sorted(["XIN", "XOUT", "BOOST", "NBIAS", "VDD", "VSS"])
    assert drawn.pins["XOUT"].box[2] - drawn.pins["XOUT"].box[0] >= X.XPIN_W_UM - 1e-6


def test_ramp_cap_sits_over_devices(drawn):
    """capm overlaps diffusion/poly area of RR and MS (the cap costs no area of its own)."""
    flat = drawn.cell.copy("flat").flatten()
    capm = [p for p in flat.polygons if (p.layer, p.datatype) == R.DRAW["capm"]]
    assert len(capm) == 1
    (cx0, cy0), (cx1, cy1) = capm[0].bounding_box()
    assert abs(cx1 - cx0 - CAP_SIDE_UM) < 1e-6
    under = [p for p in flat.polygons if (p.layer, p.datatype) in (R.DRAW["poly"], R.DRAW["diff"])
             and cx0 < p.bounding_box()[0][0] and p.bounding_box()[1][0] < cx1
             and cy0 < p.bounding_box()[0][1] and p.bounding_box()[1][1] < cy1]
    assert len(under) > 50


def test_sizes_come_from_the_netlist():
    devs = X.device_lines("xo_boost")
    text = netlist_path("xo_boost").read_text()
    w, nf = (float(v) for v in re.search(r"^XMB .* W=([0-9.]+) L=[0-9.]+ nf=(\d+)", text, re.M).groups())
    assert X.fingers(devs["XMB"]) == (w / nf, nf)
    assert X.fingers(devs["XMS"])[1] == int(re.search(r"^XMS .* m=(\d+)", text, re.M).group(1))


def test_lvs_catches_a_boost_device_of_other_width():
    fw, _ = X.fingers(X.device_lines("xo_boost")["XMB"])
    res = _lvs(X.xo_boost(faults={"XMB": fw - 0.5}), "badw")
    assert not res.ok and any("propert" in r for r in res.reasons), res.reasons


def test_lvs_catches_a_missing_connection():
    res = _lvs(X.xo_boost(drop_vias=True), "novia")
    assert not res.ok and res.reasons
