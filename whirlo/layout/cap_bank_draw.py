"""Drawing of the load bank's plates (cap_bank_plan.py) wherever the caller puts them (gdstk, um).

A plate's frame is its capm box plus a STRIP above it. In the strip, outside the plate:
  top drop   a met4 tongue from the plate's met4 sheet up to a met3 pad (capm.11 clear of the plate)
             with via3 and via2 cuts, and the met2 pin of the plate's top net on it;
  VSS drop   a met3 tab of the plate's bottom plate up into the strip, via2 cuts capm.8 clear of the
             plate, and the met2 pin VSS on them.
Both pins sit on the frame's top edge, where the top cell's router reaches them. Under the plate only
its met3 bottom plate (VSS) lies below capm: circuits drawn up to met2 may lie under it (capm.10:
wholly inside, only met2 crossing an edge).
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import EPS, Box, cuts, grow, rect, snap, snap_up

VIA3_PITCH = 1.2                                  # sparse via3 (mimcc) in capm
PLATE_VIA3_ENC = 2 * R.CAPM_ENC_VIA3              # via3 well inside capm (capm.4 is 0.14)
M4_INSET = R.CAPM_ENC_VIA3                        # met4 sheet edge inside the plate
PAD = snap_up(max(2 * R.VIA3 + R.VIA3_SPACE + 2 * R.M3_ENC_VIA3_1DIR,       # 2 x 2 cuts: a bit's current
                  2 * R.VIA2 + R.VIA2_SPACE + 2 * R.M3_ENC_VIA2_1DIR))      # (0.6 mA peak) on 4 of each
TONGUE_W = snap_up(PAD + 2 * R.M4_ENC_VIA3)       # met4 from the sheet over the pad
CAPM_VIA2_MAGIC = R.CAPM_VIA2_SPACE + R.M2_ENC_VIA2   # capm.8 as Magic measures it (via2 grown by via2.4)
PAD_Y = R.CAPM_M3_SPACE                           # pad's bottom above the plate's top edge (capm.11, Magic)
STRIP = snap_up(PAD_Y + PAD)                      # frame strip above the plate: the pad ends at its top edge
PIN_W = PAD                                       # pin widths (the VSS tab too)
DROP_GAP = 3.0                                    # between the two drops' centres and from the plate's ends
                                                  # (the router's stubs of the two pins stay apart)


def plate(cell: gdstk.Cell, box: Box) -> None:
    """capm with its via3 array and its met4 sheet (the met3 bottom plate is the caller's)."""
    rect(cell, "capm", box)
    cuts(cell, "via3", box, R.VIA3, VIA3_PITCH - R.VIA3, PLATE_VIA3_ENC, PLATE_VIA3_ENC)
    rect(cell, "met4", grow(box, -M4_INSET))


def bottom(box: Box) -> Box:
    """The plate's met3 bottom plate (capm.3 enclosure)."""
    return grow(box, R.M3_ENC_CAPM)


def top_drop(cell: gdstk.Cell, box: Box, x: float) -> Box:
    """Drop of the plate's top net at x over the plate `box`; return the met2 pin box (frame's top edge)."""
    y0 = snap(box[3] + PAD_Y)
    pad = (snap(x - PAD / 2), y0, snap(x + PAD / 2), snap(y0 + PAD))
    rect(cell, "met4", (snap(x - TONGUE_W / 2), snap(box[3] - M4_INSET - TONGUE_W), snap(x + TONGUE_W / 2), pad[3]))
    rect(cell, "met3", pad)
    cuts(cell, "via3", pad, R.VIA3, R.VIA3_SPACE, R.M3_ENC_VIA3_1DIR, R.M3_ENC_VIA3_1DIR)
    cuts(cell, "via2", pad, R.VIA2, R.VIA2_SPACE, R.M3_ENC_VIA2_1DIR, R.M3_ENC_VIA2_1DIR)
    return rect(cell, "met2", pad)


def vss_drop(cell: gdstk.Cell, box: Box, x: float) -> Box:
    """VSS drop at x: the bottom plate's tab up to the frame's top edge with its via2; return the met2 pin."""
    top = snap(box[3] + STRIP)
    tab = (snap(x - PIN_W / 2), box[3], snap(x + PIN_W / 2), top)
    rect(cell, "met3", tab)
    vias = (tab[0], snap(box[3] + CAPM_VIA2_MAGIC - R.M3_ENC_VIA2_1DIR), tab[2], top)
    cuts(cell, "via2", vias, R.VIA2, R.VIA2_SPACE, R.M3_ENC_VIA2_1DIR, R.M3_ENC_VIA2_1DIR)
    return rect(cell, "met2", vias)


def drop_xs(box: Box, busy: list[tuple[float, float]]) -> tuple[float, float]:
    """x of the top drop and of the VSS drop over plate `box`, clear of `busy` x spans (member pins'
    met2 crossing the strip) by DROP_GAP / 2: the right-most free pair. Raises if none fits."""
    half = DROP_GAP / 2
    step = R.GRID * 20

    def free(x: float) -> bool:
        return all(x + half <= a or b <= x - half for a, b in busy)

    x = snap(box[2] - DROP_GAP)
    while x - DROP_GAP >= box[0] + DROP_GAP - EPS:
        if free(x) and free(snap(x - DROP_GAP)):
            return x, snap(x - DROP_GAP)
        x = snap(x - step)
    raise ValueError(f"no room for the drops over plate {box} beside {busy}")


def drops(cell: gdstk.Cell, box: Box, xt: float, xv: float, side: str = "T") -> tuple[Box, Box]:
    """Both drops of plate `box` at xt (top net) and xv (VSS) in its strip on `side` (T: above, B: below,
    the T drawing mirrored about the plate's middle); return the two met2 pin boxes."""
    if side not in ("T", "B"):
        raise ValueError(f"strip side {side!r} (T or B)")
    tmp = gdstk.Cell("drops")
    pins = [top_drop(tmp, box, xt), vss_drop(tmp, box, xv)]
    if side == "B":
        m = box[1] + box[3]
        tmp = _mirrored(tmp, m)
        pins = [(b[0], snap(m - b[3]), b[2], snap(m - b[1])) for b in pins]
    for poly_ in tmp.polygons:
        cell.add(poly_.copy())
    return pins[0], pins[1]


def _mirrored(cell: gdstk.Cell, m: float) -> gdstk.Cell:
    """Copy of a cell's polygons mirrored about y = m / 2."""
    out = gdstk.Cell("mirrored")
    for p in cell.polygons:
        out.add(gdstk.Polygon([(x, snap(m - y)) for x, y in p.points], layer=p.layer, datatype=p.datatype))
    return out


def poly(cell: gdstk.Cell, layer: str, shapes: list) -> None:
    """Draw the union of boxes on `layer` (grid-snapped polygons)."""
    lay, dt = R.DRAW[layer]
    for p in gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in shapes], [], "or"):
        cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in p.points], layer=lay, datatype=dt))


def frame_h(h: float) -> float:
    """Height (um) of the frame of a plate h um tall."""
    return snap(h + STRIP)
