"""The area row from layout: the drawn boundary of the top cell, against spec row area_mm2.

`python -m whirlo.area` prints every block's drawn area and their sum; it writes the area row only from
the top cell's prBoundary (whirlo/layout/whirlo_xo16m.py) when every block of the top netlist is drawn.
While a block cannot be drawn it prints the partial boundary and writes nothing, so the checker reports
the row as MISSING (a top without all its blocks is not the block's area).
"""
from __future__ import annotations

import sys

from whirlo.layout.catalog import BLOCKS, blocks
from whirlo.layout.geom import bbox
from whirlo.rows import measurement, merge, write_part


def drawn_um2(cell) -> float:
    """Area of a gdstk cell, um^2: its prBoundary if it has one (the top cell), else its bounding box."""
    from whirlo.layout import rules as R

    lay, dt = R.DRAW["pr_boundary"]
    b = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]
    if b:
        (x0, y0), (x1, y1) = b[0]
        return (x1 - x0) * (y1 - y0)
    x0, y0, x1, y1 = bbox(cell)
    return (x1 - x0) * (y1 - y0)


def main() -> int:
    """Print block areas; write the area row from the top cell if it exists."""
    for name in BLOCKS:
        try:
            d = blocks((name,))[0]
        except Exception as err:      # noqa: BLE001 - named in the output, never hidden
            print(f"area: {name:12s} cannot be drawn: {err!r}")
            continue
        a = drawn_um2(d.cell)
        print(f"area: {d.cell.name:12s} {a:10.0f} um2")
    from whirlo.layout.whirlo_xo16m import whirlo_xo16m

    top = whirlo_xo16m(strict=False)
    used = sum((b[2] - b[0]) * (b[3] - b[1]) for b in top.footprints.values())
    print(f"area: the top's {len(top.footprints)} footprints (blocks, the bank's plates as frames with their islands) "
          f"{used:.0f} um2 = {used * 1e-6:.4f} mm2, before channels and packing")
    mm2 = drawn_um2(top.drawn.cell) * 1e-6
    if top.missing:
        print(f"area: top cell boundary {mm2:.4f} mm2 WITHOUT {' '.join(top.missing)} (cannot be drawn yet): "
              "the area row has no measurement")
        return 0
    write_part("layout_area", [measurement("area_mm2", None, "schematic", mm2)])
    merge()
    print(f"area: top cell boundary {mm2:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
