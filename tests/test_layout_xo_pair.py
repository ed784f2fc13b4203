"""Core pair layout: xo_pair is drawn with the W/L/nf of XMN and XMP in netlist/xo_core.spice,
is DRC-clean (KLayout mr + Magic full), LVS-clean against the reference drawn from those lines,
has closed guard rings, and FAILS LVS when the reference size differs (planted fault)."""
import re

import gdstk
import pytest

from whirlo.layout import rules as R
from whirlo.layout.geom import bbox
from whirlo.layout.netparse import netlist_path
from whirlo.layout.xo_pair import MAX_ASPECT, xo_pair
from whirlo.pdk import build_dir
from whirlo.verify.guard_ring import check_cell
from whirlo.verify.lvs import lvs
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = 480.0              # measured 447.9 um^2 for W 240 / L 0.6 / nf 48 + W 48 / L 0.3 / nf 8
EDGE_TOL_UM = R.NWELL_ENC_NTAP + R.SDM_ENC_DIFF   # implant / nwell overhang beyond a ring pin


def netlist_sizes(inst: str) -> tuple:
    """(W, L, nf) of an instance line of xo_core.spice, read here independently of the generator."""
    text = netlist_path("xo_core").read_text()
    line = re.search(rf"^{inst}\s.*$", text, re.M).group(0)
    vals = {k.lower(): v for k, v in re.findall(r"\b(\w+)=([0-9.]+)", line)}
    return float(vals["w"]), float(vals["l"]), int(vals["nf"])


@pytest.fixture(scope="module")
def pair():
    return xo_pair()


@pytest.fixture(scope="module")
def row(pair):
    return signoff([pair], True, True, tag="test_xo_pair")[0]


def test_reference_carries_the_netlist_sizes(pair):
    lines = pair.spice.splitlines()
    assert lines[0] == ".subckt xo_pair XIN XOUT VBP VDD VSS"
    for inst in ("XMN", "XMP"):
        w, l_um, nf = netlist_sizes(inst)
        line = next(x for x in lines if x.startswith(inst + " "))
        assert f"W={w:g} L={l_um:g} nf={nf}" in line, line


def test_drc_lvs_clean_and_compact(row, pair):
    assert row.klayout == 0 and row.magic == 0, row.line()
    assert row.lvs.ok, (row.line(), row.lvs.reasons)
    assert 100.0 < row.area_um2 < AREA_MAX_UM2, row.line()
    x0, y0, x1, y1 = bbox(pair.cell)
    assert max(x1 - x0, y1 - y0) / min(x1 - x0, y1 - y0) <= MAX_ASPECT


def test_guard_rings_closed(pair):
    assert all(r.ok for r in check_cell(pair.cell))


def test_pins_at_the_edge(pair):
    assert sorted(pair.pins) == sorted(["XIN", "XOUT", "VBP", "VDD", "VSS"])
    x0, y0, x1, y1 = bbox(pair.cell)
    for name, p in pair.pins.items():
        assert p.layer in ("met1", "met2")
        gap = min(p.box[0] - x0, p.box[1] - y0, x1 - p.box[2], y1 - p.box[3])
        assert gap <= EDGE_TOL_UM, (name, gap)


def test_wrong_reference_size_fails_lvs(row, pair):
    """The extracted pair against a reference with XMN W 240 -> 250: property error, LVS fails."""
    w, _, _ = netlist_sizes("XMN")
    bad = build_dir("test_xo_pair") / "xo_pair_bad.spice"
    bad.write_text(pair.spice.replace(f"W={w:g} ", f"W={w + 10:g} ", 1))
    net = build_dir("extract", "lvs") / "xo_pair.spice"
    res = lvs(net, "xo_pair", bad, tag="xo_pair_badw")
    assert not res.ok and any("propert" in r for r in res.reasons), res.reasons


def test_generator_follows_a_resized_core(tmp_path):
    """Halve XMN (nf 48 -> 24, W 240 -> 120) in a copy of xo_core.spice: 24 gate fingers drawn."""
    w, l_um, nf = netlist_sizes("XMN")
    src = netlist_path("xo_core").read_text()
    old = f"W={w:g} L={l_um:g} nf={nf}"
    assert old in src
    copy = tmp_path / "xo_core.spice"
    copy.write_text(src.replace(old, f"W={w / 2:g} L={l_um:g} nf={nf // 2}"))
    d = xo_pair(copy)
    assert f"W={w / 2:g} L={l_um:g} nf={nf // 2}" in d.spice
    flat = d.cell.copy("flat").flatten().polygons
    poly, diff = ([p for p in flat if (p.layer, p.datatype) == R.DRAW[n]] for n in ("poly", "diff"))
    gates = gdstk.boolean(poly, diff, "and")
    assert len(gates) == nf // 2 + netlist_sizes("XMP")[2]
