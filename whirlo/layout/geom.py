"""Drawing helpers shared by the primitive generators (gdstk, units of um).

A box is a tuple (x0, y0, x1, y1) in um. Helpers snap every coordinate to the 5 nm grid.
`Drawn` is what every generator returns: the cell, its pins and the reference subcircuit it drew.
"""
from __future__ import annotations

import math
from typing import NamedTuple

import gdstk

from whirlo.layout import rules as R

Box = tuple[float, float, float, float]
EPS = 1e-6                        # numeric tolerance for float comparisons (um); not a rule


class Pin(NamedTuple):
    """A named pin: the metal layer name (key of rules.PIN) and its rectangle in um."""
    layer: str
    box: Box


class Drawn(NamedTuple):
    """A generated cell: gdstk cell, pins {name: Pin}, reference SPICE subcircuit text it drew."""
    cell: gdstk.Cell
    pins: dict
    spice: str


def snap(v: float) -> float:
    """Round a coordinate (um) to the manufacturing grid."""
    return round(round(v / R.GRID) * R.GRID, 4)


def snap_up(v: float) -> float:
    """Round a size (um) up to the grid, so that a derived minimum is never undercut."""
    return round(math.ceil(v / R.GRID - EPS) * R.GRID, 4)


def grow(box: Box, dx: float, dy: float | None = None) -> Box:
    """Box grown by dx in x and dy (default dx) in y, um (negative shrinks)."""
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def width(box: Box) -> float:
    return box[2] - box[0]


def height(box: Box) -> float:
    return box[3] - box[1]


def rect(cell: gdstk.Cell, layer: str, box: Box) -> Box:
    """Draw box on the drawing datatype of `layer` (a key of rules.DRAW); return the snapped box."""
    lay, dt = R.DRAW[layer]
    b = tuple(snap(v) for v in box)
    if b[2] <= b[0] or b[3] <= b[1]:
        raise ValueError(f"empty {layer} box {box}")
    cell.add(gdstk.rectangle(b[:2], b[2:], layer=lay, datatype=dt))
    return b


def cut_count(span: float, cut: float, space: float) -> int:
    """Number of cuts of size `cut` at `space` that fit in `span` um (0 if none)."""
    if span < cut - EPS:
        return 0
    return int(math.floor((span - cut) / (cut + space) + EPS)) + 1


def cuts(cell: gdstk.Cell, layer: str, box: Box, cut: float, space: float,
         enc_x: float, enc_y: float) -> Box:
    """Fill box (shrunk by enc_x/enc_y) with a centred array of square cuts; return their bbox.

    Raises ValueError if not even one cut fits: a contact that silently vanishes is an open net.
    """
    inner = grow(box, -enc_x, -enc_y)
    nx = cut_count(width(inner), cut, space)
    ny = cut_count(height(inner), cut, space)
    if nx == 0 or ny == 0:
        raise ValueError(f"no {layer} cut fits in {box} (enclosure {enc_x}/{enc_y})")
    pitch = cut + space
    x0 = snap((inner[0] + inner[2]) / 2 - ((nx - 1) * pitch + cut) / 2)
    y0 = snap((inner[1] + inner[3]) / 2 - ((ny - 1) * pitch + cut) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(cell, layer, (x, y, x + cut, y + cut))
    return (x0, y0, snap(x0 + (nx - 1) * pitch + cut), snap(y0 + (ny - 1) * pitch + cut))


def label(cell: gdstk.Cell, name: str, layer: str, box: Box) -> Pin:
    """Make `box` on `layer` a pin: shape on xx/16, text on xx/16 (port) and xx/5 (label)."""
    lay, dt = R.PIN[layer]
    b = tuple(snap(v) for v in box)
    cell.add(gdstk.rectangle(b[:2], b[2:], layer=lay, datatype=dt))
    centre = (snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2))
    cell.add(gdstk.Label(name, centre, layer=lay, texttype=dt))
    tl, tt = R.LABEL[layer]
    cell.add(gdstk.Label(name, centre, layer=tl, texttype=tt))
    return Pin(layer, b)


def sub_label(cell: gdstk.Cell, name: str, box: Box) -> None:
    """Mark the substrate under `box` as port `name` (122/16 shape + text, 64/59 text)."""
    b = tuple(snap(v) for v in box)
    cell.add(gdstk.rectangle(b[:2], b[2:], layer=R.SUB_PIN[0], datatype=R.SUB_PIN[1]))
    centre = (snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2))
    cell.add(gdstk.Label(name, centre, layer=R.SUB_PIN[0], texttype=R.SUB_PIN[1]))
    cell.add(gdstk.Label(name, centre, layer=R.SUB_TEXT[0], texttype=R.SUB_TEXT[1]))


def bbox(cell: gdstk.Cell) -> Box:
    """Bounding box of a cell in um."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x0, y0, x1, y1)


def fmt(v: float) -> str:
    """Format a size in um for a SPICE line (no trailing zeros)."""
    return f"{v:.4f}".rstrip("0").rstrip(".")


def subckt(name: str, ports: list[str], lines: list[str]) -> str:
    """Reference subcircuit text: `.subckt name ports`, device lines, `.ends`."""
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""])


def ptap_box(cell: gdstk.Cell) -> Box:
    """A p-tap of the cell, references included (tap shape inside a psdm shape)."""
    tl, td = R.DRAW["tap"]
    pl, pd = R.DRAW["psdm"]
    polys = cell.get_polygons()
    psdm = [p.bounding_box() for p in polys if (p.layer, p.datatype) == (pl, pd)]
    for p in polys:
        if (p.layer, p.datatype) == (tl, td):
            (x0, y0), (x1, y1) = p.bounding_box()
            if any(a[0] <= x0 and a[1] <= y0 and x1 <= b[0] and y1 <= b[1] for a, b in psdm):
                return (x0, y0, x1, y1)
    raise ValueError(f"cell {cell.name} has no p-tap for its substrate label")


def outline(cell: gdstk.Cell, box: Box | None = None, sub: str | None = "VSS") -> Box:
    """Mark a block's outline: prBoundary on `box` (default: the bounding box) and, unless sub is
    None, the substrate under one of its p-taps labelled `sub` (the top cell's outline contract)."""
    if sub:
        sub_label(cell, sub, ptap_box(cell))
    b = rect(cell, "pr_boundary", box or bbox(cell))
    return b
