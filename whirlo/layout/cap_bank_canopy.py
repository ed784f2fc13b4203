"""The cap_bank canopy: the large plates (C1a, C1b on XIN, C2P on XOUT) wherever the top cell puts them, and
the straps that tie them to the body (gdstk, um, cell coordinates of the bank).

Contract with the caller (whirlo_xo16m or the standalone default): the plates are one row of equal height,
left to right C2P then the C1 plates, their top edge under the body's bottom edge with a gap (the top's
channel H0) of at least STRAP_W + 2 met4 spaces; C2P spans the XOUT drop's x, the XIN drop's x lies between
it and the first C1 plate. The canopy draws:
  capm + via3 per plate, met4 sheet per plate (C1 sheets bridged over the gaps between them),
  one met3 sheet (VSS) under all plates and the gaps between them: it shields what the top puts below,
  a met3 strap from that sheet up to the body's ring frame (VSS),
  a met4 strap from C2P up to the XOUT drop, a met4 path from the first C1 plate to the XIN drop.
Nothing of the canopy is below met3, so circuits drawn up to met2 may lie under it (capm.10 is the top's
check: an island wholly inside one plate).
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.cap_bank_draw import plate, poly
from whirlo.layout.cap_bank_plan import CAPM_VIA2_MAGIC, DROP, M4_INSET, MARGIN, STRAP_W, Floor
from whirlo.layout.geom import EPS, Box, grow, rect, snap


def check_canopy(f: Floor) -> list[tuple[str, Box]]:
    """The plates in order (C2P first, then C1 left to right); raise on a placement the straps cannot serve."""
    p = f.plan
    boxes = [(q.name, f.canopy[q.name]) for q in p.plates]
    ys = {(b[1], b[3]) for _, b in boxes}
    if len(ys) != 1:
        raise ValueError(f"canopy plates must share one row (y spans {sorted(ys)})")
    for q in p.plates:
        b = f.canopy[q.name]
        if abs((b[2] - b[0]) - q.w) > EPS or abs((b[3] - b[1]) - q.h) > EPS:
            raise ValueError(f"plate {q.name} placed {b}, planned {q.w} x {q.h}")
    for (_, a), (_, b) in zip(boxes, boxes[1:]):
        if b[0] - a[2] < R.CAPM_2A_SPACE + 2 * M4_INSET + R.M4_WIDE_SPACE - EPS:
            raise ValueError(f"canopy plates {a} and {b} too close (capm.2a, met4 spacing)")
    top = boxes[0][1][3]
    if f.bottom - top < STRAP_W + 2 * R.M4_WIDE_SPACE + 2 * M4_INSET - EPS:
        raise ValueError(f"canopy top {top} too close under the body bottom {f.bottom}")
    c2p, c1 = boxes[0][1], boxes[1][1]
    if not (c2p[0] + M4_INSET + STRAP_W / 2 <= f.x_out <= c2p[2] - M4_INSET - STRAP_W / 2):
        raise ValueError(f"XOUT drop x {f.x_out} not over C2P {c2p}")
    if not (f.x_out + STRAP_W + R.M4_WIDE_SPACE <= f.x_in <= c1[0] - R.M4_WIDE_SPACE):
        raise ValueError(f"XIN drop x {f.x_in} not between XOUT {f.x_out} and C1 {c1}")
    return boxes


def draw_canopy(cell: gdstk.Cell, f: Floor) -> None:
    """Plates, sheets and straps of the canopy (see the module docstring)."""
    boxes = check_canopy(f)
    groups = {q.name: q.group for q in f.plan.plates}
    for _, b in boxes:
        plate(cell, b)
    x0, y0 = boxes[0][1][0], boxes[0][1][1]
    x1, y1 = boxes[-1][1][2], boxes[-1][1][3]
    sheet3 = grow((x0, y0, x1, y1), R.M3_ENC_CAPM)
    # met3 VSS strap at the right end, up to the ring frame
    sx1 = snap(min(x1, f.frame[2]) - MARGIN)
    sx0 = snap(sx1 - STRAP_W)
    if sx0 < max(x0, f.frame[0]) or sx0 < f.x_in + DROP / 2 + R.M3_SPACE:
        raise ValueError(f"no room for the VSS strap between canopy {x0}..{x1} and body {f.frame}")
    poly(cell, "met3", [sheet3, (sx0, sheet3[3] - R.M3_ENC_CAPM, sx1, f.frame[1] + MARGIN)])
    # met4: per-plate sheets, C1 bridged, C2P strap up to the XOUT drop
    c1 = [b for n, b in boxes if groups[n] == "C1"]
    c2p = boxes[0][1]
    xin = [grow(b, -M4_INSET) for b in c1]
    xin += [(a[2] - M4_INSET, a[1] + M4_INSET, b[0] + M4_INSET, a[3] - M4_INSET) for a, b in zip(c1, c1[1:])]
    run_y = snap((y1 + f.bottom) / 2)
    h = STRAP_W / 2
    xin += [(c1[0][0] + M4_INSET, c1[0][3] - M4_INSET - STRAP_W, c1[0][0] + M4_INSET + STRAP_W, run_y + h),
            (f.x_in - h, run_y - h, c1[0][0] + M4_INSET + STRAP_W, run_y + h),
            (f.x_in - h, run_y - h, f.x_in + h, f.drop_y + DROP / 2)]
    poly(cell, "met4", xin)
    xout = [grow(c2p, -M4_INSET), (f.x_out - h, c2p[1] + M4_INSET, f.x_out + h, f.drop_y + DROP / 2)]
    poly(cell, "met4", xout)
    if run_y - h < y1 + R.M4_WIDE_SPACE or run_y + h > f.bottom - R.M4_WIDE_SPACE:
        raise ValueError(f"XIN run at {run_y} does not fit between the canopy {y1} and the body {f.bottom}")
    for x, y, side in f.ties:
        draw_tie(cell, x, y, side)


def tie_via(x: float, y: float, side: str) -> Box:
    """The via2 of a VSS tie at plate edge y: capm.8 (as Magic measures it) outside the edge."""
    s = -1 if side == "B" else 1
    c = snap(y + s * (CAPM_VIA2_MAGIC + R.VIA2 / 2))
    return (snap(x - R.VIA2 / 2), snap(c - R.VIA2 / 2), snap(x + R.VIA2 / 2), snap(c + R.VIA2 / 2))


def draw_tie(cell: gdstk.Cell, x: float, y: float, side: str) -> None:
    """The canopy's met3 sheet reaches out across the plate edge to a via2 onto the island's own VSS stub
    (met2, the top's): the plates' ground current returns straight into the island (the amplifier's
    source) instead of around through the bank's VSS pin."""
    if side not in ("B", "T"):
        raise ValueError(f"tie side {side!r}: only bottom / top edges carry a met2 stub across the edge")
    v = tie_via(x, y, side)
    rect(cell, "via2", v)
    e = R.M3_ENC_VIA2_1DIR
    y_in = y + (1 if side == "B" else -1) * R.M3_ENC_CAPM
    rect(cell, "met3", (v[0] - e, min(y_in, v[1] - e), v[2] + e, max(y_in, v[3] + e)))
