"""Row/channel helpers of the first block generators (squarer and m1_rows; ptat_bias and xo_boost used
them before they moved to whirlo/layout/block.py): placement of primitives by their body taps, a
Channel of met2 tracks reached by met1/met3/met4 stubs, rails, via stacks. New blocks use
whirlo/layout/block.py.

Stubs cross tracks on other layers, so tracks need no ordering; `Channel.check` refuses two
same-layer stubs that come closer than the metal spacing.
"""
from __future__ import annotations

import math

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import EPS, Box, Drawn, bbox, rect, snap, snap_up

# ---- assembly constants (derived from rules, um) ---------------------------------------------------
INST_GAP = snap_up(R.SDM_SPACE)                        # nsdm/psdm.1 between neighbours' implants
VIA12_PAD = snap_up(R.VIA2 + 2 * R.M2_ENC_VIA2_1DIR)  # met2 pad holding via1 and via2 (via2.4a)
STUB3_W = snap_up(R.VIA2 + 2 * R.M3_ENC_VIA2_1DIR)    # met3 stub, encloses via2 (via2.5)
STUB1_W = snap_up(R.VIA1 + 2 * R.M1_ENC_VIA1_1DIR)    # met1 stub, encloses via1 (via.5a)
TRACK_W = snap_up(max(R.VIA2 + 2 * R.M2_ENC_VIA2, R.VIA1 + 2 * R.M2_ENC_VIA1))   # via2.4 / m2.4
TRACK_PITCH = snap_up(TRACK_W + 2 * R.M2_SPACE)       # m2.2 with margin for stub ends
CH_MARGIN = snap_up(2 * R.M3_SPACE)                   # channel to row: stub ends clear of pins
RAIL_W = snap_up(R.LICON + 2 * R.TAP_ENC_LICON_1DIR)  # = tap strip width (licon.7)
# met3 pad between via2 and via3: via3.5 enclosure, and square enough for m3.6 minimum area
PAD3 = snap_up(max(R.VIA3 + 2 * R.M3_ENC_VIA3_1DIR, math.sqrt(R.M3_MIN_AREA)))
STUB4_W = snap_up(max(R.VIA3 + 2 * R.M4_ENC_VIA3, R.M4_MIN_W))   # met4 stub (m4.3, m4.1)
STUB_W = {"met1": STUB1_W, "met3": STUB3_W, "met4": STUB4_W}
STUB_SPACE = {"met1": R.M1_SPACE, "met3": R.M3_SPACE, "met4": R.M4_SPACE}


# ---- placement ------------------------------------------------------------------------------------
def tf_box(b: Box, dx: float, dy: float, flip: bool) -> Box:
    """Box of a child placed at (dx, dy), mirrored about x first when flip."""
    if flip:
        b = (b[0], -b[3], b[2], -b[1])
    return (snap(b[0] + dx), snap(b[1] + dy), snap(b[2] + dx), snap(b[3] + dy))


def layer_box(cell: gdstk.Cell, layer: str) -> Box:
    """Bounding box of all shapes of drawing `layer` in a (primitive) cell."""
    lay, dt = R.DRAW[layer]
    pts = [p for poly in cell.polygons if (poly.layer, poly.datatype) == (lay, dt) for p in poly.points]
    return (min(p[0] for p in pts), min(p[1] for p in pts), max(p[0] for p in pts), max(p[1] for p in pts))


def place(top: gdstk.Cell, d: Drawn, x: float, y: float, flip: bool = False) -> dict:
    """Reference `d` at (x, y) (mirrored about x when flip); return its pins {name: Box} and 'bbox'."""
    top.add(gdstk.Reference(d.cell, (snap(x), snap(y)), x_reflection=flip))
    out = {k: tf_box(p.box, x, y, flip) for k, p in d.pins.items()}
    out["bbox"] = tf_box(bbox(d.cell), x, y, flip)
    return out


def finish(top: gdstk.Cell) -> None:
    """Flatten and drop the children's pins and labels (their names are not the parent's nets)."""
    top.flatten()
    top.remove(*top.labels)
    top.remove(*[p for p in top.polygons if p.datatype == R.PIN["met1"][1]])


# ---- routing --------------------------------------------------------------------------------------
def _sq(cell: gdstk.Cell, layer: str, x: float, y: float, size: float) -> Box:
    return rect(cell, layer, (x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def via_up(cell: gdstk.Cell, x: float, y: float, from_layer: str, to_layer: str = "met3") -> None:
    """Cut stack centred at (x, y) from `from_layer` (met1/met2) up to `to_layer` (met3/met4),
    with square pads on the metals in between."""
    if from_layer == "met1":
        rect(cell, "met1", (x - STUB1_W / 2, y - R.VIA1 / 2 - R.M1_ENC_VIA1,
                            x + STUB1_W / 2, y + R.VIA1 / 2 + R.M1_ENC_VIA1))
        _sq(cell, "via", x, y, R.VIA1)
    _sq(cell, "met2", x, y, VIA12_PAD)
    _sq(cell, "via2", x, y, R.VIA2)
    if to_layer == "met4":
        _sq(cell, "met3", x, y, PAD3)
        _sq(cell, "via3", x, y, R.VIA3)


class Channel:
    """Horizontal met2 tracks, one per net, from y0 upwards; vertical stubs from pins to them.

    Stubs from below use met1 or met3, stubs from above met4 (so the two sides never collide)."""

    def __init__(self, y0: float, nets: list[str]):
        self.y0 = snap(y0)
        self.y = {n: snap(self.y0 + i * TRACK_PITCH + TRACK_PITCH / 2) for i, n in enumerate(nets)}
        self.y1 = snap(self.y0 + len(nets) * TRACK_PITCH)
        self.stubs: list[tuple[str, str, float, float]] = []   # net, layer, x, y at the pin end

    def stub(self, net: str, layer: str, x: float, y_pin: float) -> None:
        """A vertical met1/met3/met4 stub at x from y_pin (pin connected there) to net's track."""
        if layer not in STUB_W:
            raise ValueError(f"stub layer {layer} not in {list(STUB_W)}")
        self.stubs.append((net, layer, snap(x), snap(y_pin)))

    def shapes(self, s) -> list[tuple[str, Box]]:
        """Metal shapes of one stub: the vertical, and the met3 pad under a met4 stub's end."""
        net, layer, x, yp = s
        w, yt = STUB_W[layer], self.y[net]
        end = max(w, PAD3 if layer == "met4" else 0.0) / 2
        y0, y1 = (yp - w / 2, yt + end) if yp < yt else (yt - end, yp + w / 2)
        out = [(layer, (x - w / 2, y0, x + w / 2, y1))]
        if layer == "met4":
            out.append(("met3", (x - PAD3 / 2, yt - PAD3 / 2, x + PAD3 / 2, yt + PAD3 / 2)))
        return out

    def check(self) -> None:
        """Raise if shapes of two stubs of different nets on one layer come within spacing."""
        shp = [(s[0], lay, b) for s in self.stubs for lay, b in self.shapes(s)]
        for i, (n1, l1, a) in enumerate(shp):
            for n2, l2, b in shp[i + 1:]:
                sp = STUB_SPACE[l1] - EPS
                if l1 == l2 and n1 != n2 and a[0] < b[2] + sp and b[0] < a[2] + sp \
                        and a[1] < b[3] + sp and b[1] < a[3] + sp:
                    raise ValueError(f"{l1} stubs of {n1} and {n2} collide at {a} / {b}")

    def draw(self, cell: gdstk.Cell, x_left: float) -> dict[str, Box]:
        """Draw stubs, their vias at the tracks and the tracks (left end at x_left for ports)."""
        self.check()
        for s in self.stubs:
            net, layer, x, _ = s
            for lay, b in self.shapes(s):
                rect(cell, lay, b)
            yt = self.y[net]
            _sq(cell, "via" if layer == "met1" else "via2", x, yt, R.VIA1 if layer == "met1" else R.VIA2)
            if layer == "met4":
                _sq(cell, "via3", x, yt, R.VIA3)
        tracks = {}
        for net, yt in self.y.items():
            xs = [s[2] for s in self.stubs if s[0] == net]
            x1 = max(xs) + VIA12_PAD
            tracks[net] = rect(cell, "met2", (x_left, yt - TRACK_W / 2, x1, yt + TRACK_W / 2))
        return tracks


def mos_pins(d: Drawn, x: float, y: float, flip: bool, top: gdstk.Cell) -> dict:
    """Place a MOS primitive and add its diffusion box to the returned pins."""
    pins = place(top, d, x, y, flip)
    pins["diff"] = tf_box(layer_box(d.cell, "diff"), x, y, flip)
    if flip:                      # pfets: their nwell, to merge the row's wells
        pins["nwell"] = tf_box(layer_box(d.cell, "nwell"), x, y, flip)
    return pins


def rail(cell: gdstk.Cell, boxes: list[Box], x_left: float) -> Box:
    """One met1 strip through `boxes` (tap strips at one y), from x_left to the last box."""
    y0, y1 = boxes[0][1], boxes[0][3]
    return rect(cell, "met1", (x_left, y0, max(b[2] for b in boxes), y1))


# ---- rows ----------------------------------------------------------------------------------------
def merge_nwell(top: gdstk.Cell, prow: list) -> None:
    """One nwell over the whole pfet row (neighbours' wells would otherwise need nwell.2a)."""
    boxes = [p["nwell"] for _, p in prow]
    rect(top, "nwell", (min(b[0] for b in boxes), min(b[1] for b in boxes),
                        max(b[2] for b in boxes), max(b[3] for b in boxes)))


