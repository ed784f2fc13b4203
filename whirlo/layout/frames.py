"""Frames: blocks under a canopy plate of the load bank, as one slot of the top's channel router (gdstk, um).

A frame is exactly the footprint of one plate (W x H of the bank's plan). Its blocks (a stack, top to
bottom) sit inside it, PAD from its left and top edges. capm.10 allows only met2 and above across a plate
edge, so every block pin is carried on met2 to the frame's edge: a met2 pin by a met2 extension, a met1 pin
by a short met1 jog, a via1 and met2 from there (all of it under the plate). The router sees the frame as a
block with met2 pins on its edges; its stubs change to met1 only JOG outside the frame, out from under the
plate. Blocks inside a frame must draw nothing above met2 (the plate's met3 bottom plate lies over them).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from whirlo.layout import channels as C
from whirlo.layout import rules as R
from whirlo.layout.geom import EPS, Box, cuts, rect, snap

PAD = 1.5                  # blocks from the frame's left / top edge: room for a met1 pin's jog and via1
GAP = 2.0                  # between blocks stacked in a frame
PROJ = 0.5                 # length of a projected pin at the frame edge (the router's PIN_REACH)
JOG = 0.5                  # a met1 pin's jog out of its block before the via1 (the block keeps met1 behind it)
ABOVE_MET2 = ("met3", "via2", "via3", "met4", "capm", "cap2m", "met5", "via4")


@dataclass
class Frame:
    """Plate footprint `name` of size (w, h) holding `members` (channels.Inst) stacked top to bottom."""
    name: str
    w: float
    h: float
    members: list
    origin: tuple = (0.0, 0.0)
    width_of: dict = field(default_factory=dict)       # net -> max extension width (um), e.g. track widths
    flip_x: bool = False

    @property
    def size(self) -> tuple[float, float]:
        return self.w, self.h

    def outline(self) -> Box:
        return (self.origin[0], self.origin[1], snap(self.origin[0] + self.w), snap(self.origin[1] + self.h))

    def layout(self) -> None:
        """Place the members: left-aligned PAD in, stacked down from PAD below the top; raise if they do not fit."""
        y = snap(self.origin[1] + self.h - PAD)
        for m in self.members:
            mw, mh = m.size
            m.origin = (snap(self.origin[0] + PAD), snap(y - mh))
            y = snap(y - mh - GAP)
            if mw + 2 * PAD > self.w + EPS:
                raise ValueError(f"{m.name} ({mw} um wide) does not fit under plate {self.name} ({self.w} um)")
        if y + GAP < self.origin[1] + PAD - EPS:
            raise ValueError(f"{[m.name for m in self.members]} do not fit under plate {self.name} ({self.h} um)")

    def _ext(self, m: C.Inst, p: C.PinRef) -> tuple[Box, list]:
        """The projected pin box at the frame edge and the shapes that carry pin p there [(layer, box)]."""
        self.layout()
        fo = self.outline()
        b = p.box
        vert = p.side in "TB"
        lo, hi = (b[0], b[2]) if vert else (b[1], b[3])
        span = min(max(hi - lo, C.STUB_MIN), max(self.width_of.get(p.net, C.TW), C.STUB_MIN))
        c = (lo + hi) / 2
        a0, a1 = snap(c - span / 2), snap(c + span / 2)
        edge = {"L": fo[0], "R": fo[2], "B": fo[1], "T": fo[3]}[p.side]
        inner = {"L": b[2], "R": b[0], "B": b[3], "T": b[1]}[p.side]      # far side of the pin
        sgn = {"L": -1, "B": -1, "R": 1, "T": 1}[p.side]
        proj = _span(vert, a0, a1, edge, snap(edge - sgn * PROJ))
        if p.layer == "met2":
            return proj, [("met2", _span(vert, a0, a1, edge, inner))]
        if p.layer != "met1":
            raise ValueError(f"{m.name}.{p.pin} on {p.layer}: a block under a plate needs met1/met2 pins")
        out = {"L": b[0], "R": b[2], "B": b[1], "T": b[3]}[p.side]       # the pin's outer end
        h = C.TW / 2
        at = snap(out + sgn * JOG)
        via = _span(vert, a0, a1, snap(at - h), snap(at + h))
        return proj, [("met1", _span(vert, a0, a1, inner, snap(at + sgn * h))), ("via", via),
                      ("met2", _span(vert, a0, a1, snap(at - sgn * h), edge))]

    def pins(self) -> list[C.PinRef]:
        """Every member pin that carries a top net, projected to the frame's edge on met2."""
        self.layout()
        out = []
        last = len(self.members) - 1
        for i, m in enumerate(self.members):
            for p in m.pins():
                if (p.side == "T" and i > 0) or (p.side == "B" and i < last):
                    raise ValueError(f"{m.name}.{p.pin} on side {p.side} inside the stack under {self.name}")
                proj, _ = self._ext(m, p)
                out.append(C.PinRef(self.name, f"{m.name}.{p.pin}", p.net, "met2", proj, p.side))
        return out

    def place(self, top: gdstk.Cell) -> None:
        """The members' references and the pins' extensions into `top`."""
        self.layout()
        for m in self.members:
            m.place(top)
            for p in m.pins():
                for layer, box in self._ext(m, p)[1]:
                    if layer == "via":
                        cuts(top, "via", box, R.VIA1, R.VIA1_SPACE, R.M2_ENC_VIA1, R.M2_ENC_VIA1)
                    else:
                        rect(top, layer, box)


def _span(vert: bool, a0: float, a1: float, u0: float, u1: float) -> Box:
    """A box spanning a0..a1 across and u0..u1 along (x along for L/R pins, y along for T/B pins)."""
    lo, hi = min(u0, u1), max(u0, u1)
    return (a0, lo, a1, hi) if vert else (lo, a0, hi, a1)


def above_met2(cell: gdstk.Cell) -> list[str]:
    """Layers above met2 that a cell (with its references) draws: it cannot go under a plate if any."""
    used = {(p.layer, p.datatype) for p in cell.get_polygons()}
    return [n for n in ABOVE_MET2 if R.DRAW[n] in used]
