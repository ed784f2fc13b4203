"""The area row from layout: the drawn boundary of the top cell, against spec row area_mm2.

`python -m whirlo.area` prints every block's drawn area and their sum; it writes the area row only from
the top cell's boundary (whirlo/layout/whirlo_xo16m.py). While there is no top cell it says so and
writes nothing, so the checker reports the row as MISSING (a sum of blocks is not a drawn boundary).
"""
from __future__ import annotations

import importlib
import importlib.util
import sys

from whirlo.layout.catalog import BLOCKS, blocks
from whirlo.layout.geom import bbox
from whirlo.rows import measurement, merge, write_part

TOP = "whirlo_xo16m"


def drawn_um2(cell) -> float:
    """Bounding-box area of a gdstk cell, um^2."""
    x0, y0, x1, y1 = bbox(cell)
    return (x1 - x0) * (y1 - y0)


def main() -> int:
    """Print block areas; write the area row from the top cell if it exists."""
    total = 0.0
    for d in blocks(BLOCKS):
        a = drawn_um2(d.cell)
        total += a
        print(f"area: {d.cell.name:12s} {a:10.0f} um2")
    print(f"area: sum of block boundaries {total:.0f} um2 = {total * 1e-6:.4f} mm2 (before any stacking of "
          "circuits under the MiM arrays)")
    if importlib.util.find_spec(f"whirlo.layout.{TOP}") is None:
        print(f"area: no top cell ({TOP}) drawn yet: the area row has no measurement")
        return 0
    top = getattr(importlib.import_module(f"whirlo.layout.{TOP}"), TOP)()
    mm2 = drawn_um2(top.cell) * 1e-6
    write_part("layout_area", [measurement("area_mm2", None, "schematic", mm2)])
    merge()
    print(f"area: top cell boundary {mm2:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
