"""Guard-ring continuity check: passes on xo_pair, FAILS when a ring segment is deleted or a narrow
slot is cut through a ring (planted faults), and when there is no device to guard."""
import gdstk
import pytest

from whirlo.layout import rules as R
from whirlo.layout.catalog import library
from whirlo.layout.xo_pair import xo_pair
from whirlo.pdk import build_dir
from whirlo.verify.guard_ring import check_cell, check_gds, main

SLOT_UM = 0.2                     # gap cut through a ring strip (narrower than any tap rule)


@pytest.fixture(scope="module")
def pair():
    return xo_pair()


def taps(cell: gdstk.Cell) -> list:
    return [p for p in cell.polygons if (p.layer, p.datatype) == R.DRAW["tap"]]


def without_segment(cell: gdstk.Cell, pick) -> gdstk.Cell:
    """Copy of `cell` with the tap polygon chosen by `pick` (a key on the tap list) deleted."""
    fault = cell.copy(cell.name + "_noseg")
    fault.remove(max(taps(fault), key=pick))
    return fault


def p_ring_right_strip(p: gdstk.Polygon) -> tuple:
    """Sort key picking the p+ ring's right strip: the NMOS sits at y >= 0, its ring reaches below
    0; the ring's side strips are its tallest polygons; the right one has the larger x."""
    (x0, y0), (x1, y1) = p.bounding_box()
    return (y0 < 0, round(y1 - y0, 3), x1)


def with_slot(cell: gdstk.Cell, x: float) -> gdstk.Cell:
    """Copy of `cell` with a SLOT_UM wide vertical slot at x cut out of every tap polygon."""
    fault = cell.copy(cell.name + "_slot")
    (x0, y0), (x1, y1) = fault.bounding_box()
    slot = gdstk.rectangle((x, y0 - 1), (x + SLOT_UM, y1 + 1))
    lay, dt = R.DRAW["tap"]
    old = taps(fault)
    fault.remove(*old)
    fault.add(*gdstk.boolean(old, slot, "not", layer=lay, datatype=dt))
    return fault


def test_real_pair_rings_are_closed(pair):
    res = {r.kind: r for r in check_cell(pair.cell)}
    assert res["p"].ok and res["n"].ok, [r.line() for r in res.values()]
    assert res["p"].devices >= 1 and res["n"].devices == 1


def test_deleted_p_ring_segment_is_caught(pair):
    fault = without_segment(pair.cell, p_ring_right_strip)
    res = {r.kind: r for r in check_cell(fault)}
    assert not res["p"].ok and res["p"].enclosed == 0
    assert res["n"].ok                      # the other ring is untouched


def test_narrow_slot_in_n_ring_is_caught(pair):
    n_strips = [p for p in taps(pair.cell) if p.bounding_box()[0][1] > 0]
    (x0, _), (x1, _) = max(n_strips, key=lambda p: p.bounding_box()[1][1]).bounding_box()
    fault = with_slot(pair.cell, round((x0 + x1) / 2, 3))    # through the n+ ring's top strip
    res = {r.kind: r for r in check_cell(fault)}
    assert not res["n"].ok and res["n"].open_at
    assert not res["p"].ok                  # the same vertical slot also cuts the p+ ring


def test_cell_without_devices_fails():
    empty = gdstk.Cell("no_devices")
    empty.add(gdstk.rectangle((0, 0), (1, 1), *R.DRAW["tap"]))
    assert not any(r.ok for r in check_cell(empty))


def test_cli_on_gds_files(pair):
    folder = build_dir("test_guard_ring")
    good, bad = folder / "pair.gds", folder / "pair_noseg.gds"
    library([pair.cell]).write_gds(good)
    fault = without_segment(pair.cell, p_ring_right_strip)
    library([fault]).write_gds(bad)
    assert all(r.ok for r in check_gds(good, pair.cell.name))
    assert main([str(good), pair.cell.name]) == 0
    assert main([str(bad), fault.name]) == 1
