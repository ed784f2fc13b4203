"""Channel routing for the top cell: blocks in rows, horizontal channels between rows, vertical channels
between blocks, one track per net per channel (gdstk, um).

Floor (top to bottom): optional cap block above channel H0; then rows r = 0.. of blocks hanging from channel
Hr, each row followed by channel H(r+1). In a row, vertical channel V(r, i) lies left of block i (V(r, 0),
the same x span in every row, is the trunk at the left edge), V(r, n) right of the last block.
  H tracks: met1, horizontal.  V tracks: met2, vertical.  A net has at most one track per channel.
Pins by the block edge they sit on: left -> V(r, i), right -> V(r, i + 1): horizontal met1 stub from the pin
to the track (via1 on a met2 pin and at the track); top -> Hr, bottom -> H(r+1): vertical met2 stub to the
track (via1 on a met1 pin and at the track); a met4 pin gets a met4 stub and a via3/via2 stack at the track.
A V track joins its row's channel above (only if the net has anything beyond that V channel), or the one
below when everything else of the net lies below the row (top_floor._falls). Nets on more than one H
channel run through the trunk from the highest to the lowest (and on to their trunk pins). Nets of a channel
whose tracks do not overlap may share a row (Chan.rows; top_floor.share decides). Top-level pins are met2 pads at the
left edge at the end of a channel track (the caller draws them).
`check()` holds every drawn routing shape against every other of another net and against the block
outlines (spacing on the same layer), so a floorplan that would short fails here with the nets named,
before any DRC or LVS runs.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import EPS, Box, Drawn, bbox, cuts, rect, snap, snap_up

TW = snap_up(R.VIA1 + 2 * R.M1_ENC_VIA1_1DIR)        # track width: a via1 with via.5a / m2.5 on every side
SPACE = max(R.M1_SPACE, R.M2_SPACE)                  # m1.2 / m2.2
STUB_MIN = snap_up(R.VIA1 + 2 * R.M2_ENC_VIA1)       # narrowest stub that holds a via1 (via.4a / m2.4)
CLEAR = 1.0                                           # routing to block outlines and channel edges
PIN_LEN = 1.0                                         # substrate label size at the die corner
PAD3 = snap_up(max(math.sqrt(R.M3_MIN_AREA), R.VIA3 + 2 * R.M3_ENC_VIA3_1DIR))   # met3 pad of a met4 stack
SIDES = ("L", "R", "T", "B")
STRIP_ASPECT = 1.5                                    # a pin this much longer than wide is a strip
PIN_REACH = 0.5                                       # a pin may sit this far inside its block's outline
                                                      # (implants and wells stick out beyond the metal)


@dataclass
class PinRef:
    """One block pin in top coordinates: instance, pin name, top net, layer, box, edge side."""
    inst: str
    pin: str
    net: str
    layer: str
    box: Box
    side: str


@dataclass
class Inst:
    """A placed block: instance name, its drawn cell, pin -> net map, mirror about its vertical axis, and
    optionally the box (cell coordinates) that stands for the block in the floorplan instead of its bounding
    box (the load bank: its body; the canopy plates it draws elsewhere are the top's concern)."""
    name: str
    drawn: Drawn
    nets: dict
    flip_x: bool = False
    origin: tuple = (0.0, 0.0)
    body: Box | None = None

    def _box(self) -> Box:
        return self.body or bbox(self.drawn.cell)

    @property
    def size(self) -> tuple[float, float]:
        x0, y0, x1, y1 = self._box()
        return snap(x1 - x0), snap(y1 - y0)

    def to_cell(self, x: float, y: float) -> tuple[float, float]:
        """Top coordinates -> cell coordinates (not mirrored blocks only)."""
        if self.flip_x:
            raise ValueError(f"{self.name}: to_cell of a mirrored block")
        x0, y0, _, _ = self._box()
        return snap(x - self.origin[0] + x0), snap(y - self.origin[1] + y0)

    def outline(self) -> Box:
        w, h = self.size
        return (self.origin[0], self.origin[1], snap(self.origin[0] + w), snap(self.origin[1] + h))

    def _xy(self, x: float, y: float) -> tuple[float, float]:
        """Cell coordinates -> top coordinates (origin = outline lower-left)."""
        x0, y0, x1, _ = self._box()
        lx = (x1 - x) if self.flip_x else (x - x0)
        return snap(self.origin[0] + lx), snap(self.origin[1] + y - y0)

    def place(self, top: gdstk.Cell) -> None:
        x0, y0, x1, _ = self._box()
        if self.flip_x:
            ref = gdstk.Reference(self.drawn.cell, (self.origin[0] + x1, self.origin[1] - y0),
                                  rotation=math.pi, x_reflection=True)
        else:
            ref = gdstk.Reference(self.drawn.cell, (self.origin[0] - x0, self.origin[1] - y0))
        top.add(ref)

    def pins(self) -> list[PinRef]:
        """Pins that carry a top net, in top coordinates, each with the outline edge it sits on."""
        out = []
        ox = self.outline()
        for name, pin in self.drawn.pins.items():
            if name not in self.nets:
                continue
            (ax, ay), (bx, by) = self._xy(pin.box[0], pin.box[1]), self._xy(pin.box[2], pin.box[3])
            box = (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))
            gaps = {"L": snap(box[0] - ox[0]), "R": snap(ox[2] - box[2]), "B": snap(box[1] - ox[1]),
                    "T": snap(ox[3] - box[3])}
            # a pin strip leaves across its long axis; a squarish pin by the smallest gap
            h, w = snap(box[3] - box[1]), snap(box[2] - box[0])
            pref = "TB" if h > STRIP_ASPECT * w else ("LR" if w > STRIP_ASPECT * h else "LRTB")
            side = min(SIDES, key=lambda s: (gaps[s] > PIN_REACH, s not in pref, gaps[s]))
            if gaps[side] > PIN_REACH:
                raise ValueError(f"{self.name}.{name}: pin {box} is {gaps[side]:.3f} um inside the outline "
                                 f"{ox} (a channel stub reaches {PIN_REACH} um at most)")
            out.append(PinRef(self.name, name, self.nets[name], pin.layer, box, side))
        return out


@dataclass
class Chan:
    """A channel: kind H (tracks along x) or V (along y); `at` = its low edge across (y for H, x for V),
    nets in track order (low to high across), widths per net; tracks {net: (lo, hi)} once placed."""
    name: str
    kind: str
    nets: list = field(default_factory=list)
    at: float = 0.0
    tracks: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)     # net -> row (nets with disjoint spans share one); {}: one each

    def _rows(self, widths: dict) -> list[tuple[list, float]]:
        """[(nets, row height)] low to high across: `rows` if set, else one row per net in `nets` order."""
        if not self.rows:
            return [([n], widths.get(n, TW)) for n in self.nets]
        out = []
        for r in range(max(self.rows.values()) + 1):
            ns = [n for n in self.nets if self.rows[n] == r]
            out.append((ns, max(widths.get(n, TW) for n in ns)))
        return out

    def size(self, widths: dict) -> float:
        """Width across (um): the track rows with spacing plus CLEAR on both sides."""
        if not self.nets:
            return snap(2 * CLEAR)
        rows = self._rows(widths)
        return snap(2 * CLEAR + sum(h for _, h in rows) + SPACE * (len(rows) - 1))

    def lay(self, widths: dict) -> None:
        """Place the tracks from `at` upward (H) or rightward (V), each centred in its row."""
        pos = snap(self.at + CLEAR)
        for ns, h in self._rows(widths):
            for n in ns:
                w = widths.get(n, TW)
                lo = snap(pos + (h - w) / 2)
                self.tracks[n] = (lo, snap(lo + w))
            pos = snap(pos + h + SPACE)


@dataclass
class Shape:
    """A routing shape for the check: layer, box, net."""
    layer: str
    box: Box
    net: str


class Router:
    """Draws tracks, stubs and vias into `cell` and records every shape for check()."""

    def __init__(self, cell: gdstk.Cell):
        self.cell = cell
        self.shapes: list[Shape] = []
        self.cuts: list[Box] = []

    def box(self, layer: str, b: Box, net: str) -> Box:
        b = rect(self.cell, layer, b)
        self.shapes.append(Shape(layer, b, net))
        return b

    def via1(self, b: Box, net: str) -> None:
        """via1 array in the overlap box b (met1 and met2 both present there); a cut that would touch or
        crowd one already drawn (two overlapping requests) is left out (via.1a_b, via.2)."""
        w, h = b[2] - b[0], b[3] - b[1]
        e = R.M1_ENC_VIA1_1DIR if min(w, h) >= TW - EPS else R.M2_ENC_VIA1
        # a box thinner than a track holds its cuts with the small enclosure across it, so along it the
        # one-direction enclosure is needed (via.5a / m2.5), however wide the box is
        one = max(R.M1_ENC_VIA1_1DIR, R.M2_ENC_VIA1_1DIR)
        ex = min(one if h < TW - EPS else e, (w - R.VIA1) / 2)
        ey = min(one if w < TW - EPS else e, (h - R.VIA1) / 2)
        probe = gdstk.Cell("probe")
        cuts(probe, "via", b, R.VIA1, R.VIA1_SPACE, ex, ey)
        for poly in probe.polygons:
            (x0, y0), (x1, y1) = poly.bounding_box()
            c = (snap(x0), snap(y0), snap(x1), snap(y1))
            if not any(_overlap(c, o, R.VIA1_SPACE) for o in self.cuts):
                self.cuts.append(c)
                rect(self.cell, "via", c)

    def stack4(self, x: float, y: float, net: str) -> None:
        """via3 + met3 pad + via2 centred at (x, y): met4 down to met2."""
        h = PAD3 / 2
        self.box("met3", (x - h, y - h, x + h, y + h), net)
        for layer, s in (("via3", R.VIA3), ("via2", R.VIA2)):
            rect(self.cell, layer, (x - s / 2, y - s / 2, x + s / 2, y + s / 2))


def _overlap(a: Box, b: Box, gap: float = 0.0) -> bool:
    return a[0] < b[2] + gap - EPS and b[0] < a[2] + gap - EPS and a[1] < b[3] + gap - EPS and b[1] < a[3] + gap - EPS


SPACING = {"met1": R.M1_SPACE, "met2": R.M2_SPACE, "met3": R.M3_SPACE, "met4": R.M4_SPACE}


def check(shapes: list[Shape], outlines: dict[str, Box], pin_boxes: list[tuple[str, Box]]) -> list[str]:
    """Problems: shapes of different nets closer than the layer spacing; shapes entering a block outline
    (grown by the spacing) except where they overlap one of that block's pins (pin_boxes: inst, box)."""
    out = []
    by_layer: dict[str, list[Shape]] = {}
    for s in shapes:
        by_layer.setdefault(s.layer, []).append(s)
    for layer, ss in by_layer.items():
        gap = SPACING[layer]
        ss = sorted(ss, key=lambda s: s.box[0])
        for i, a in enumerate(ss):
            for b in ss[i + 1:]:
                if b.box[0] > a.box[2] + gap:
                    break
                if a.net != b.net and _overlap(a.box, b.box, gap):
                    out.append(f"{layer}: {a.net} {a.box} too close to {b.net} {b.box}")
    for s in shapes:
        for inst, o in outlines.items():
            if _overlap(s.box, o, SPACING[s.layer]):
                mine = [p for i, p in pin_boxes if i == inst and _overlap(s.box, p)]
                if not mine:
                    out.append(f"{s.layer} {s.net} {s.box} enters block {inst} {o} away from its pins")
    return out


def _shape_key(c: gdstk.Cell) -> tuple:
    """A cell's own shapes and references, as comparable numbers."""
    return (tuple(sorted((p.layer, p.datatype, *(round(v, 4) for v in p.points.flatten())) for p in c.polygons)),
            tuple(sorted((r.cell.name, *(round(v, 4) for v in r.origin)) for r in c.references)))


def same_name_conflicts(cells: list[gdstk.Cell]) -> list[str]:
    """Names under which two different cells hide in the hierarchy of `cells` (a GDS keeps one of them,
    so one block would silently be drawn with another block's sub-cell): compared by their own shapes."""
    by_name: dict[str, dict] = {}
    for top in cells:
        for c in [top, *top.dependencies(True)]:
            by_name.setdefault(c.name, {})[id(c)] = c
    return [n for n, objs in by_name.items()
            if len(objs) > 1 and len({_shape_key(c) for c in objs.values()}) > 1]
