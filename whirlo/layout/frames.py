"""Frames: the load bank's plates as slots of the top's channel router, with circuit islands under them
(gdstk, um).

A frame is one plate's capm footprint plus the strip of its drops (cap_bank_draw.STRIP) on its top or
bottom edge (`strip` "T" / "B"). Its blocks (a stack, top to bottom) sit under the plate, PAD inside its
edges. capm.10 allows only met2 and above across a plate edge, so every block pin is carried on met2 to the
frame's edge: a met2 pin by a met2 extension, a met1 pin by a short met1 jog, a via1 and met2 from there
(all of it under the plate). The plate's own pins (its top net and VSS, on the drops) sit on the strip's
edge, clear of the blocks' pins crossing it. The router sees a frame as a block with met2 pins on its
edges. Blocks inside a frame must draw nothing above met2 (the plate's met3 bottom plate, on VSS, lies
over them and shields them).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from whirlo.layout import channels as C
from whirlo.layout import rules as R
from whirlo.layout.cap_bank_draw import PIN_W, STRIP, drop_xs
from whirlo.layout.geom import EPS, Box, cuts, rect, snap

PAD = 1.5                  # blocks from the plate's edges: room for a met1 pin's jog and via1
GAP = 2.0                  # between blocks stacked in a frame
PROJ = 0.5                 # length of a projected pin at the frame edge (the router's PIN_REACH)
JOG = 0.5                  # a met1 pin's jog out of its block before the via1 (the block keeps met1 behind it)
ABOVE_MET2 = ("met3", "via2", "via3", "met4", "capm", "cap2m", "met5", "via4")


@dataclass
class Frame:
    """Plate `name` (w x h um of capm) with its drop strip on side `strip`, holding `members`
    (channels.Inst) stacked top to bottom; `nets`: {"top": top net of the plate, "VSS": ground net}."""
    name: str
    w: float
    h: float
    members: list
    nets: dict = field(default_factory=dict)
    strip: str = "T"
    origin: tuple = (0.0, 0.0)
    width_of: dict = field(default_factory=dict)       # net -> max extension width (um), e.g. track widths
    flip_x: bool = False

    @property
    def size(self) -> tuple[float, float]:
        return self.w, snap(self.h + STRIP)

    def outline(self) -> Box:
        w, h = self.size
        return (self.origin[0], self.origin[1], snap(self.origin[0] + w), snap(self.origin[1] + h))

    def plate_box(self) -> Box:
        """The plate's capm box (top coordinates)."""
        o = self.outline()
        return (o[0], o[1], o[2], snap(o[1] + self.h)) if self.strip == "T" else (o[0], snap(o[3] - self.h), o[2], o[3])

    def layout(self) -> None:
        """Place the members: left-aligned PAD in, stacked down from PAD below the plate's top; raise if
        they do not fit."""
        if self.strip not in ("T", "B"):
            raise ValueError(f"frame {self.name}: strip side {self.strip!r} (T or B)")
        pb = self.plate_box()
        y = snap(pb[3] - PAD)
        for m in self.members:
            mw, mh = m.size
            m.origin = (snap(pb[0] + PAD), snap(y - mh))
            y = snap(y - mh - GAP)
            if mw + 2 * PAD > self.w + EPS:
                raise ValueError(f"{m.name} ({mw} um wide) does not fit under plate {self.name} ({self.w} um)")
        if y + GAP < pb[1] + PAD - EPS:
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

    def _member_pins(self) -> list[tuple[C.Inst, C.PinRef]]:
        self.layout()
        out = []
        last = len(self.members) - 1
        for i, m in enumerate(self.members):
            for p in m.pins():
                if (p.side == "T" and i > 0) or (p.side == "B" and i < last):
                    raise ValueError(f"{m.name}.{p.pin} on side {p.side} inside the stack under {self.name}")
                out.append((m, p))
        return out

    def busy(self) -> list[tuple[float, float]]:
        """x spans of member pins that cross the strip (met2 from the plate edge to the frame edge)."""
        return [(b[0], b[2]) for m, p in self._member_pins() if p.side == self.strip
                for b in [self._ext(m, p)[0]]]

    def drops(self) -> tuple[float, float]:
        """x of the plate's top-net drop and VSS drop (cap_bank_draw.drop_xs, clear of busy())."""
        return drop_xs(self.plate_box(), self.busy())

    def pins(self) -> list[C.PinRef]:
        """Every member pin that carries a top net, projected to the frame's edge on met2, and the plate's
        two drop pins on the strip's edge."""
        out = []
        for m, p in self._member_pins():
            proj, _ = self._ext(m, p)
            out.append(C.PinRef(self.name, f"{m.name}.{p.pin}", p.net, "met2", proj, p.side))
        fo = self.outline()
        edge = fo[3] if self.strip == "T" else fo[1]
        s = -1 if self.strip == "T" else 1
        for key, x in zip(("top", "VSS"), self.drops()):
            box = (snap(x - PIN_W / 2), min(edge, snap(edge + s * PROJ)), snap(x + PIN_W / 2), max(edge, snap(edge + s * PROJ)))
            out.append(C.PinRef(self.name, f"{self.name}.{key}", self.nets[key], "met2", box, self.strip))
        return out

    def place(self, top: gdstk.Cell) -> None:
        """The members' references and the pins' extensions into `top` (the plate is the bank's, drawn by
        the caller with cap_bank.draw_plates)."""
        self.layout()
        for m in self.members:
            m.place(top)
        for m, p in self._member_pins():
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
