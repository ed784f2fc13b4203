"""LEF abstract of the top cell, generated from its gdstk layout (issue 8).

SIZE is the prBoundary; every pin is a PORT with its layer and rectangle (the pin shapes the layout labels,
xx/16 with the pin's text); pin directions and uses come from whirlo/views/pins.py (the one pin list).
OBS: for every routing layer the layout uses (li1 .. met5), one rectangle over that layer's extent, except
on the pins' layer, where it stops short of the edge the pins sit on (SPACING beyond them) so a router can
reach them. `parse()` reads a LEF back (the test holds it against the GDS).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import EPS, Box, Drawn, snap
from whirlo.views.pins import PINS

ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USE = {"power": "POWER", "ground": "GROUND", "analog": "ANALOG", "digital": "SIGNAL"}
SPACING = {"li1": R.LI_SPACE, "met1": R.M1_SPACE, "met2": R.M2_SPACE, "met3": R.M3_SPACE,
           "met4": R.M4_SPACE, "met5": R.M5_SPACE}


@dataclass
class Abstract:
    """What a LEF says: macro name, size (w, h), pins {name: (layer, box, direction, use)}, obs
    {layer: [boxes]}."""
    name: str
    size: tuple
    pins: dict = field(default_factory=dict)
    obs: dict = field(default_factory=dict)


def layer_extents(cell: gdstk.Cell) -> dict[str, Box]:
    """Bounding box of the drawing shapes of every routing layer in `cell` (flattened)."""
    out: dict[str, Box] = {}
    for layer in ROUTING:
        lay, dt = R.DRAW[layer]
        polys = cell.get_polygons(layer=lay, datatype=dt)
        if not polys:
            continue
        xs = [x for p in polys for x, _ in p.points]
        ys = [y for p in polys for _, y in p.points]
        out[layer] = (snap(min(xs)), snap(min(ys)), snap(max(xs)), snap(max(ys)))
    return out


def abstract(drawn: Drawn, boundary: Box) -> Abstract:
    """The LEF content of a drawn top cell with prBoundary `boundary` (lower-left at the origin)."""
    if boundary[:2] != (0.0, 0.0):
        raise ValueError(f"boundary {boundary} must start at the origin")
    known = {p.name: p for p in PINS}
    missing = set(known) ^ set(drawn.pins)
    if missing:
        raise ValueError(f"layout pins and views/pins.py differ: {sorted(missing)}")
    a = Abstract(drawn.cell.name, (boundary[2], boundary[3]))
    for name in known:
        pin = drawn.pins[name]
        a.pins[name] = (pin.layer, pin.box, DIRECTION[known[name].direction], USE[known[name].kind])
    for layer, box in layer_extents(drawn.cell).items():
        pins = [p[1] for p in a.pins.values() if p[0] == layer]
        if pins:
            box = _clear_of(box, pins, boundary, SPACING[layer])
        a.obs[layer] = [box]
    return a


def _clear_of(box: Box, pins: list[Box], boundary: Box, space: float) -> Box:
    """`box` cut back from the boundary edge the pins sit on (all on one edge), SPACE beyond them."""
    if all(abs(p[0] - boundary[0]) < EPS for p in pins):
        return (max(box[0], snap(max(p[2] for p in pins) + space)), box[1], box[2], box[3])
    if all(abs(p[1] - boundary[1]) < EPS for p in pins):
        return (box[0], max(box[1], snap(max(p[3] for p in pins) + space)), box[2], box[3])
    raise ValueError("pins on one layer must all sit on the left or all on the bottom edge")


def _num(v: float) -> str:
    return f"{v:.3f}"


def render(a: Abstract) -> str:
    """LEF 5.8 text of an abstract."""
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {a.name}",
           "  CLASS BLOCK ;", f"  FOREIGN {a.name} 0 0 ;", "  ORIGIN 0 0 ;",
           f"  SIZE {_num(a.size[0])} BY {_num(a.size[1])} ;", "  SYMMETRY X Y ;"]
    for name, (layer, b, direction, use) in a.pins.items():
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                f"      LAYER {layer} ;", f"        RECT {' '.join(_num(v) for v in b)} ;", "    END",
                f"  END {name}"]
    out.append("  OBS")
    for layer, boxes in a.obs.items():
        out.append(f"    LAYER {layer} ;")
        out += [f"      RECT {' '.join(_num(v) for v in b)} ;" for b in boxes]
    out += ["  END", f"END {a.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def parse(text: str) -> Abstract:
    """Read back a LEF written by render() (one macro): raises ValueError on anything malformed."""
    m = re.search(r"MACRO (\S+)(.*?)\nEND \1\b", text, re.S)
    if not m:
        raise ValueError("no complete MACRO ... END block")
    name, body = m.group(1), m.group(2)
    s = re.search(r"SIZE (\S+) BY (\S+) ;", body)
    if not s:
        raise ValueError(f"macro {name} has no SIZE")
    a = Abstract(name, (float(s.group(1)), float(s.group(2))))
    for pm in re.finditer(r"\n  PIN (\S+)\n(.*?)\n  END \1\b", body, re.S):
        pb = pm.group(2)
        d = re.search(r"DIRECTION (\S+) ;", pb)
        u = re.search(r"USE (\S+) ;", pb)
        lr = re.search(r"LAYER (\S+) ;\s*RECT (\S+) (\S+) (\S+) (\S+) ;", pb)
        if not (d and u and lr):
            raise ValueError(f"pin {pm.group(1)} lacks DIRECTION, USE or LAYER/RECT")
        a.pins[pm.group(1)] = (lr.group(1), tuple(float(lr.group(k)) for k in range(2, 6)), d.group(1), u.group(1))
    om = re.search(r"\n  OBS\n(.*?)\n  END(?:\n|$)", body, re.S)
    if om:
        layer = None
        for line in om.group(1).splitlines():
            w = line.split()
            if w[:1] == ["LAYER"]:
                layer = w[1]
                a.obs[layer] = []
            elif w[:1] == ["RECT"] and layer:
                a.obs[layer].append(tuple(float(v) for v in w[1:5]))
    return a


def write(drawn: Drawn, boundary: Box, path: Path) -> Abstract:
    """Write the LEF of a drawn top cell to `path`; return its abstract."""
    a = abstract(drawn, boundary)
    Path(path).write_text(render(a))
    return a
