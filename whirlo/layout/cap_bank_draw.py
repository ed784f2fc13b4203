"""Drawing of the cap_bank body (cap_bank_plan.py): the A2 plates with their tabs and met2 tracks, the XOUT
sheet and tongue, the ring of dummy segments, the buses, the trim switches, the drops and the pins. gdstk, um.

Bottom plates: each A2 unit's met3 island has a tab below it whose via2 lands on the met2 track of its net in
that column (tracks run under the plates: met2 may cross plate edges, capm.10). The tracks end on met1
buses below the ring, out from under every plate. Switch k (nfet_01v8, mirrored: gate at the bottom) takes
its drain lane up to bus ntk, its tap/source lane up to bus VSS, its gate lane down to pin Gk.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.cap_bank_plan import (BUS_W, CAPM_VIA2_MAGIC, GAP_X, GAP_Y, DROP, M4_INSET, MARGIN, PIN_DATATYPE, PIN_L, PIN_W,
                                         PLATE_VIA3_ENC, STUB_W, SW_CELL_H, SW_L_UM, SW_PITCH, SW_START, TAB_DEPTH, TAB_W,
                                         TONGUE_W, TRACK_PITCH, TRACK_W, TRACK_X0, VIA3_PITCH, Floor, Unit,
                                         bottom_net, bus_nets, pitch, switch_size, track_x)
from whirlo.layout.geom import EPS, Box, bbox, cuts, grow, rect, snap
from whirlo.layout.mos import nfet_01v8


# ---- primitives --------------------------------------------------------------------------------------
def plate(cell: gdstk.Cell, box: Box) -> None:
    """capm with its sparse via3 array (met3 and met4 are drawn by the caller)."""
    rect(cell, "capm", box)
    cuts(cell, "via3", box, R.VIA3, VIA3_PITCH - R.VIA3, PLATE_VIA3_ENC, PLATE_VIA3_ENC)


def poly(cell: gdstk.Cell, layer: str, shapes: list, minus: list | None = None) -> None:
    """Draw the union of boxes `shapes` minus boxes `minus` on `layer` (grid-snapped polygons)."""
    a = [gdstk.rectangle(b[:2], b[2:]) for b in shapes]
    out = gdstk.boolean(a, [gdstk.rectangle(b[:2], b[2:]) for b in (minus or [])], "not")
    lay, dt = R.DRAW[layer]
    for p in out:
        cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in p.points], layer=lay, datatype=dt))


def cut(cell: gdstk.Cell, layer: str, size: float, cx: float, cy: float) -> Box:
    return rect(cell, layer, (cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2))


def drop(cell: gdstk.Cell, x: float, y: float) -> None:
    """met3 pad with via3 (from met4) and via2 (to met2) centred at (x, y)."""
    rect(cell, "met3", (x - DROP / 2, y - DROP / 2, x + DROP / 2, y + DROP / 2))
    cut(cell, "via3", R.VIA3, x, y)
    cut(cell, "via2", R.VIA2, x, y)


# ---- A2 -----------------------------------------------------------------------------------------------
def _tab(cell: gdstk.Cell, u: Unit, cx: float) -> float:
    """met3 island of a unit with its tab below at x = cx and the tab's via2; return the via2 centre y."""
    rect(cell, "met3", grow(u.box, R.M3_ENC_CAPM))
    y0 = u.box[1]
    rect(cell, "met3", (cx - TAB_W / 2, y0 - TAB_DEPTH, cx + TAB_W / 2, y0))
    cy = snap(y0 - CAPM_VIA2_MAGIC - R.VIA2 / 2)
    cut(cell, "via2", R.VIA2, cx, cy)
    return cy


def draw_a2(cell: gdstk.Cell, f: Floor) -> None:
    """Units with tabs, met2 tracks down to the buses, the XOUT sheet with its tongue down to the drop."""
    tops: dict[tuple[int, str], float] = {}
    for u in f.units:
        if u.group == "D":
            continue
        plate(cell, u.box)
        net = bottom_net(u.group)
        cy = _tab(cell, u, track_x(f, u.col, net))
        key = (u.col, net)
        tops[key] = max(tops.get(key, cy), cy)
    for (col, net), cy in tops.items():
        x = track_x(f, col, net)
        yb = f.bus_y[net]
        rect(cell, "met2", (x - TRACK_W / 2, yb, x + TRACK_W / 2, cy + R.VIA2 / 2 + R.M2_ENC_VIA2_1DIR))
        cut(cell, "via", R.VIA1, x, snap(yb + BUS_W / 2))
    sheet = grow(f.a2_active, -M4_INSET)
    tongue = (f.x_out - TONGUE_W / 2, f.drop_y, f.x_out + TONGUE_W / 2, sheet[1] + M4_INSET)
    poly(cell, "met4", [sheet, tongue])
    drop(cell, f.x_out, f.drop_y)


def draw_ring(cell: gdstk.Cell, f: Floor) -> None:
    """Dummy segments (capm, contacted, top tied to the met3 frame by a via3 in the band outside each) and
    the met3 frame under segments and band (VSS)."""
    a = f.a2_active
    e = R.M3_ENC_CAPM                                   # capm.3: the frame encloses the segments' inner edge
    hole = (snap(a[0] - GAP_X + e), snap(a[1] - GAP_Y + e), snap(a[2] + GAP_X - e), snap(a[3] + GAP_X - e))
    poly(cell, "met3", [f.frame], [hole])
    for u in f.units:
        if u.group != "D":
            continue
        plate(cell, u.box)
        b = u.box
        side = "b" if b[3] <= a[1] else "t" if b[1] >= a[3] else "l" if b[2] <= a[0] else "r"
        cx, cy = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
        off = R.CAPM_VIA3_SPACE + R.VIA3 / 2
        vx, vy = {"b": (cx, b[1] - off), "t": (cx, b[3] + off), "l": (b[0] - off, cy), "r": (b[2] + off, cy)}[side]
        v = cut(cell, "via3", R.VIA3, snap(vx), snap(vy))
        pad = grow(v, R.M4_ENC_VIA3 + R.GRID)
        poly(cell, "met4", [grow(b, -M4_INSET), (min(pad[0], b[0] + M4_INSET), min(pad[1], b[1] + M4_INSET),
                                                  max(pad[2], b[2] - M4_INSET), max(pad[3], b[3] - M4_INSET))])


# ---- buses, switches, pins ---------------------------------------------------------------------------
def draw_buses(cell: gdstk.Cell, f: Floor) -> None:
    """met1 buses below the ring; the bottom-plate nets ntk get a plain text label (not a port) so that
    extracted netlists name them (parasitic read-out per bit)."""
    tl, tt = R.LABEL["met1"]
    for net in bus_nets(f.plan):
        y = f.bus_y[net]
        b = rect(cell, "met1", (f.frame[0], y, f.frame[2], y + BUS_W))
        if net != "VSS":
            cell.add(gdstk.Label(net, (b[0], snap(y + BUS_W / 2)), layer=tl, texttype=tt))


def _lane(cell: gdstk.Cell, x: float, y0: float, y1: float) -> Box:
    return rect(cell, "met2", (x - STUB_W / 2, min(y0, y1), x + STUB_W / 2, max(y0, y1)))


def _bands(f: Floor) -> list[tuple[float, float]]:
    """x ranges of the met2 track bands (every column, with m2.2 space on both sides)."""
    px, _ = pitch(f.plan)
    n = len(bus_nets(f.plan))
    return [(snap(c * px + TRACK_X0 - R.M2_SPACE), snap(c * px + TRACK_X0 + (n - 1) * TRACK_PITCH + TRACK_W
                                                         + R.M2_SPACE)) for c in range(f.plan.grid[0])]


def switch_xs(f: Floor, widths: list[float]) -> list[float]:
    """Left x of each switch cell: SW_START right of the XIN drop (the amplifier's XIN pin below lands
    there in the top: stubs from above and below must not meet), the cell and its tap lane clear of the track bands
    (their lanes cross the buses where the tracks land)."""
    x = snap(f.x_in + SW_START)
    lane = R.M2_SPACE + STUB_W                          # the tap's lane left of the cell
    out = []
    for w in widths:
        while any(x - lane < b1 and b0 < x + w for b0, b1 in _bands(f)):
            x = snap(x + R.GRID * 20)
        out.append(x)
        x = snap(x + max(w + 2 * MARGIN, SW_PITCH))
    if out and out[-1] + widths[-1] > f.frame[2] - MARGIN:
        raise ValueError(f"switch row ends at {out[-1] + widths[-1]}, beyond the body {f.frame[2]}")
    return out


def draw_switches(cell: gdstk.Cell, f: Floor) -> dict:
    """Trim switches under the buses; return the pin boxes G0..Gk."""
    devs = [nfet_01v8(*switch_size(k)[:1], SW_L_UM, switch_size(k)[1]) for k in range(f.plan.bits)]
    boxes = [bbox(d.cell) for d in devs]
    xs = switch_xs(f, [b[2] - b[0] for b in boxes])
    pins = {}
    for k, (d, b, x) in enumerate(zip(devs, boxes, xs)):
        if b[3] - b[1] > SW_CELL_H + EPS:
            raise ValueError(f"switch {k} is {b[3] - b[1]} um tall, the row holds {SW_CELL_H}")
        dx, dy = snap(x - b[0]), snap(f.sw_y + b[1])        # mirrored in y: top edge at sw_y

        def tr(box: Box) -> Box:
            return (snap(box[0] + dx), snap(dy - box[3]), snap(box[2] + dx), snap(dy - box[1]))

        for p in d.cell.get_polygons():
            if p.datatype != PIN_DATATYPE:
                cell.add(gdstk.Polygon([(snap(px + dx), snap(dy - py)) for px, py in p.points],
                                       layer=p.layer, datatype=p.datatype))
        s, bb, g, dr = (tr(d.pins[n].box) for n in ("S", "B", "G", "D"))
        rect(cell, "met1", (s[0], s[3], s[2], bb[1]))                       # source to body tap
        xb = snap(bb[0] - R.M2_SPACE - STUB_W / 2)                         # lane left of the cell
        rect(cell, "met1", (xb - STUB_W / 2, bb[1], bb[0], bb[3]))
        cut(cell, "via", R.VIA1, xb, snap((bb[1] + bb[3]) / 2))
        _lane(cell, xb, (bb[1] + bb[3]) / 2 - STUB_W / 2, f.bus_y["VSS"] + BUS_W)
        cut(cell, "via", R.VIA1, xb, snap(f.bus_y["VSS"] + BUS_W / 2))
        xd = snap(dr[2] - STUB_W / 2)
        yb = f.bus_y[f"nt{k}"]
        _lane(cell, xd, dr[1], yb + BUS_W)
        cut(cell, "via", R.VIA1, xd, snap(yb + BUS_W / 2))
        xg = snap((g[0] + g[2]) / 2)
        gpad = rect(cell, "met1", (xg - STUB_W / 2, g[1] - STUB_W, xg + STUB_W / 2, g[3]))
        cut(cell, "via", R.VIA1, xg, snap(gpad[1] + STUB_W / 2))
        pins[f"G{k}"] = _lane(cell, xg, gpad[1] + STUB_W, f.bottom)
    return pins


def draw_pins(cell: gdstk.Cell, f: Floor) -> dict:
    """XOUT / XIN met2 from their drops to the bottom edge, the XIN drop pad, the VSS lane from the ring frame
    (met3 tab, via2) over its bus down to the edge."""
    drop(cell, f.x_in, f.drop_y)
    out = {}
    for net, x in (("XOUT", f.x_out), ("XIN", f.x_in)):
        out[net] = rect(cell, "met2", (x - PIN_W / 2, f.bottom, x + PIN_W / 2, f.drop_y + DROP / 2))
    px, _ = pitch(f.plan)
    xv = snap(f.x_out - px / 2)
    if any(b0 < xv + PIN_W / 2 and xv - PIN_W / 2 < b1 for b0, b1 in _bands(f)):
        raise ValueError(f"VSS lane at {xv} crosses a track band")
    tie = (xv - PIN_W / 2, snap(f.frame[1] - MARGIN / 2), xv + PIN_W / 2, f.frame[1] + R.GRID)
    out["VSS"] = rect(cell, "met2", (xv - PIN_W / 2, f.bottom, xv + PIN_W / 2, tie[3]))
    cuts(cell, "via", (xv - PIN_W / 2, f.bus_y["VSS"], xv + PIN_W / 2, f.bus_y["VSS"] + BUS_W), R.VIA1,
         R.VIA1_SPACE, R.M2_ENC_VIA1, (BUS_W - R.VIA1) / 2)
    rect(cell, "met3", tie)                             # the ring frame (and the canopy sheet) onto VSS
    cuts(cell, "via2", tie, R.VIA2, R.VIA2_SPACE, R.M3_ENC_VIA2_1DIR, R.M3_ENC_VIA2_1DIR)
    return {n: (b[0], f.bottom, b[2], snap(f.bottom + PIN_L)) for n, b in out.items()}
