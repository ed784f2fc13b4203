"""capm.10 / cap2m.10: a MiM plate must not straddle nwell, diff, tap, poly, li1 or met1 (SkyWater periphery
rules; neither kit deck checks it: sky130A_mr.drc has no capm.10 and Magic's tech file none either).

With circuits drawn under the MiM arrays this is the rule that decides what may cross a plate's edge:
met2 and above may, the device layers, li1 and met1 must lie wholly inside one plate's footprint or wholly
outside every plate. A shape straddles when part of it lies under the (merged) plates and part outside.
Pure geometry on a gdstk cell (flattened); `python -m whirlo.verify.capm_straddle` prints the count per
catalog block.
"""
from __future__ import annotations

import sys

import gdstk

from whirlo.layout import rules as R

PLATES = ("capm", "cap2m")
UNDER = ("nwell", "diff", "tap", "poly", "li1", "met1")
MIN_AREA_UM2 = 1e-6               # a sliver below this (numerical noise of the booleans) is no overlap


def _merged(cell: gdstk.Cell, layer: str) -> list:
    lay, dt = R.DRAW[layer]
    return gdstk.boolean(cell.get_polygons(layer=lay, datatype=dt), [], "or")


def _area(polys: list) -> float:
    return sum(p.area() for p in polys)


def straddles(cell: gdstk.Cell) -> dict[str, list]:
    """{"plate/layer": [bounding boxes of straddling shapes]} for every plate layer and listed layer."""
    out: dict[str, list] = {}
    for plate in PLATES:
        caps = _merged(cell, plate)
        if not caps:
            continue
        for layer in UNDER:
            for p in _merged(cell, layer):
                inside = _area(gdstk.boolean(p, caps, "and"))
                if inside > MIN_AREA_UM2 and p.area() - inside > MIN_AREA_UM2:
                    (x0, y0), (x1, y1) = p.bounding_box()
                    out.setdefault(f"{plate}/{layer}", []).append((x0, y0, x1, y1))
    return out


def count(cell: gdstk.Cell) -> int:
    """Number of straddling shapes (all plates and layers)."""
    return sum(len(v) for v in straddles(cell).values())


def main() -> int:
    """Print the straddle count of every catalog block that can be drawn; exit 1 if any."""
    from whirlo.layout.catalog import BLOCKS, blocks

    bad = 0
    for name in BLOCKS:
        try:
            d = blocks((name,))[0]
        except Exception as err:      # noqa: BLE001 - named in the output, never hidden
            print(f"{name:12s} cannot be drawn: {err!r}")
            continue
        s = straddles(d.cell)
        bad += sum(len(v) for v in s.values())
        print(f"{name:12s} capm.10 straddles {sum(len(v) for v in s.values()):3d} "
              + " ".join(f"{k}:{len(v)}" for k, v in s.items()))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
