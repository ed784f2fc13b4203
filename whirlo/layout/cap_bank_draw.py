"""Drawing of the cap_bank floorplan (cap_bank_plan.py): plates and their via3 contacts, the A2 islands,
tabs, tracks, buses and XOUT drops, the dummy ring, the A1 sheets and XIN drop, the switch column. gdstk, um.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.cap_bank_plan import (BAND, BUS_PITCH, BUS_W, CAPM_VIA2_SPACE, DROP, DROP_CLEAR, DUMMY_VIA3_DX,
                                         DUMMY_W, GAP_DROP, GAP_TAB, GAP_X, M4_INSET, MARGIN, PIN_DATATYPE,
                                         PIN_L, PLATE_VIA3_ENC, RING_GAP, STUB_W, SW_GAP, SW_L_UM, TAB_DEPTH,
                                         TAB_W, TRACK_PITCH, TRACK_W, VIA3_PITCH, XOUT_W, Floor, Plan, Unit,
                                         _strips_box, bottom_net, bus_nets, switch_size)
from whirlo.layout.geom import EPS, Box, bbox, cuts, grow, rect, snap
from whirlo.layout.mos import nfet_01v8

JOINT_VIA_SPACE = 1.0       # sparse via2 from the VSS bus up into the joint

# ---- drawing: plates -----------------------------------------------------------------------------
def _plate(cell: gdstk.Cell, box: Box) -> None:
    """capm with its sparse via3 array (met3 and met4 are drawn by the caller)."""
    rect(cell, "capm", box)
    cuts(cell, "via3", box, R.VIA3, VIA3_PITCH - R.VIA3, PLATE_VIA3_ENC, PLATE_VIA3_ENC)


def _poly(cell: gdstk.Cell, layer: str, shapes: list, minus: list | None = None) -> None:
    """Draw the union of boxes `shapes` minus boxes `minus` on `layer` (grid-snapped polygons)."""
    a = [gdstk.rectangle(b[:2], b[2:]) for b in shapes]
    out = gdstk.boolean(a, [gdstk.rectangle(b[:2], b[2:]) for b in (minus or [])], "not")
    lay, dt = R.DRAW[layer]
    for poly in out:
        cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in poly.points], layer=lay, datatype=dt))


def _cut(cell: gdstk.Cell, layer: str, size: float, cx: float, cy: float) -> Box:
    return rect(cell, layer, (cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2))


# ---- drawing: A2 ---------------------------------------------------------------------------------
def _tab(cell: gdstk.Cell, u: Unit) -> tuple[float, float, list]:
    """met3 island with its tab below and the tab's via2; a dummy also gets a via3 in the tab and a met4
    patch (its top plate tied to its bottom plate, VSS). Return (via2 x, via2 y, boxes to cut out of the
    XOUT sheet)."""
    x0, y0, x1, _ = u.box
    cx = snap((x0 + x1) / 2)
    rect(cell, "met3", grow(u.box, R.M3_ENC_CAPM))
    vx0 = snap(cx + DUMMY_VIA3_DX)
    right = vx0 + R.VIA3 + R.M3_ENC_VIA3_1DIR if u.group == "D" else cx + TAB_W / 2
    rect(cell, "met3", (cx - TAB_W / 2, y0 - TAB_DEPTH, right, y0))
    cy = snap(y0 - CAPM_VIA2_SPACE - R.VIA2 / 2)
    _cut(cell, "via2", R.VIA2, cx, cy)
    if u.group != "D":
        return cx, cy, []
    vy = snap(y0 - R.CAPM_VIA3_SPACE)
    v3 = rect(cell, "via3", (vx0, vy - R.VIA3, vx0 + R.VIA3, vy))
    top = grow(u.box, -M4_INSET)
    pad = grow(v3, R.M4_ENC_VIA3 + R.GRID)
    patch = (min(top[0], pad[0]), pad[1], max(top[2], pad[2]), top[3])
    _poly(cell, "met4", [top, (pad[0], pad[1], pad[2], y0 + M4_INSET + R.M4_MIN_W)])
    return cx, cy, [grow(patch, R.M4_WIDE_SPACE)]


def track_y(p: Plan, row_y0: float, net: str) -> float:
    """Bottom y of the met1 track of `net` for the A2 row whose plates start at row_y0: in the row gap below
    the row (no capm above it, capm.10), the tracks centred in the gap."""
    n = len(bus_nets(p))
    gap = GAP_DROP if abs(row_y0) < EPS else GAP_TAB
    off = snap((gap - (n - 1) * TRACK_PITCH - TRACK_W) / 2)
    return snap(row_y0 - gap + off + bus_nets(p).index(net) * TRACK_PITCH)


def bus_x(f: Floor, net: str) -> float:
    """Left x of the vertical met2 bus of `net`."""
    return snap(f.a2_outer[2] + MARGIN + bus_nets(f.plan).index(net) * BUS_PITCH)


def _via1(cell: gdstk.Cell, cx: float, cy: float) -> None:
    _cut(cell, "via", R.VIA1, cx, cy)


def xout_drops(f: Floor) -> list[float]:
    """Centre x of the XOUT drops: in the bottom row gap, between two bottom-row units that are not dummies
    (a dummy's met4 patch cuts the XOUT sheet round it), clear of the tab stubs."""
    cols, rows = f.a2_grid
    u = f.plan.side_um
    px = snap(u + GAP_X)
    bottom = [f.a2_slots.get((i - cols // 2, -(rows // 2)), "D") for i in range(cols)]
    out = [snap(i * px + u + GAP_X / 2) for i in range(cols - 1) if "D" not in bottom[i:i + 2]]
    if not out:
        raise ValueError("no XOUT drop: every bottom-row gap is next to a dummy")
    return out


def draw_a2(cell: gdstk.Cell, f: Floor) -> dict:
    """C2F + trim array with its routing to the buses; return {net: (lowest, highest) track bottom y}."""
    p = f.plan
    units = [u for u in f.units if u.array == "A2"]
    holes, spans, rows = [], {}, {}
    for u in units:
        if u.ring:
            continue
        _plate(cell, u.box)
        cx, cy, hole = _tab(cell, u)
        holes += hole
        net = bottom_net(u.group)
        rows.setdefault(u.box[1], set()).add(net)
        ty = track_y(p, u.box[1], net)
        rect(cell, "met2", (cx - STUB_W / 2, min(cy - STUB_W / 2, ty), cx + STUB_W / 2,
                            max(cy + STUB_W / 2, ty + TRACK_W)))
        _via1(cell, cx, snap(ty + TRACK_W / 2))
    # tracks: met1 in the row gap, met2 under the ring's right strip and band (capm.10: no met1 may reach
    # under a plate's edge), met1 again across the bus column to their bus
    x1 = snap(f.a2_active[2] + RING_GAP / 2)
    x2 = snap(f.a2_outer[2] + MARGIN / 2)
    for y0, nets in rows.items():
        for net in nets:
            ty = track_y(p, y0, net)
            yc = snap(ty + TRACK_W / 2)
            rect(cell, "met1", (f.a2_active[0], ty, x1 + TRACK_W / 2, ty + TRACK_W))
            rect(cell, "met2", (x1 - TRACK_W / 2, ty, x2 + TRACK_W / 2, ty + TRACK_W))
            rect(cell, "met1", (x2 - TRACK_W / 2, ty, bus_x(f, net) + BUS_W, ty + TRACK_W))
            for x in (x1, x2, snap(bus_x(f, net) + BUS_W / 2)):
                _via1(cell, x, yc)
            lo, hi = spans.get(net, (ty, ty))
            spans[net] = (min(lo, ty), max(hi, ty))
    _draw_ring(cell, [u for u in units if u.ring], f.a2_outer)
    sheet = grow(f.a2_active, -M4_INSET)
    # XOUT drops: met4 sheet tongue down into the bottom row gap, via3 to a met3 pad, via2 to met2
    ymid = snap(f.a2_active[1] - GAP_DROP / 2)
    tongues = []
    for x in xout_drops(f):
        pad = (x - DROP / 2, ymid - DROP / 2, x + DROP / 2, ymid + DROP / 2)
        tongues.append((pad[0], pad[1], pad[2], sheet[1]))
        rect(cell, "met3", pad)
        _cut(cell, "via3", R.VIA3, x, ymid)
        _cut(cell, "via2", R.VIA2, x, ymid)
        rect(cell, "met2", (x - XOUT_W / 2, f.bottom, x + XOUT_W / 2, ymid + STUB_W / 2))
    _poly(cell, "met4", [sheet, *tongues], holes)
    return spans


def _draw_ring(cell: gdstk.Cell, ring: list[Unit], outer: Box) -> None:
    """Dummy strips (capm, contacted) with a met3 frame under them and a met4 frame over them, both VSS,
    tied by via3 in the band outside the strips (capm.5 from them)."""
    strips = _strips_box(ring)
    inner = grow(strips, -DUMMY_W)
    _frame(cell, outer, grow(inner, -R.M3_ENC_CAPM), "met3")
    _frame(cell, outer, grow(inner, M4_INSET), "met4")
    for u in ring:
        _plate(cell, u.box)
    b = grow(strips, R.CAPM_VIA3_SPACE - R.M3_ENC_VIA3_1DIR)
    e, e_end = R.M3_ENC_VIA3_1DIR, R.M3_ENC_VIA3_1DIR + R.VIA3_SPACE
    for box, ex, ey in (((outer[0], outer[1], outer[2], b[1]), e, e), ((outer[0], b[3], outer[2], outer[3]), e, e),
                        ((outer[0], b[1], b[0], b[3]), e, e_end), ((b[2], b[1], outer[2], b[3]), e, e_end)):
        cuts(cell, "via3", box, R.VIA3, VIA3_PITCH - R.VIA3, ex, ey)


def _frame(cell: gdstk.Cell, outer: Box, inner: Box, layer: str) -> None:
    """A rectangular ring of `layer` between inner and outer boxes (one polygon)."""
    _poly(cell, layer, [outer], [inner])


# ---- drawing: A1 ---------------------------------------------------------------------------------
def draw_a1(cell: gdstk.Cell, f: Floor) -> Box:
    """C1: one met3 sheet (VSS) under the plates, met4 XIN sheet over them; XIN drop below the lower-left
    corner. Return the XIN pin box (met2)."""
    for u in f.units:
        if u.array == "A1":
            _plate(cell, u.box)
    rect(cell, "met3", f.a1_outer)
    sheet = grow(f.a1_active, -M4_INSET)
    # XIN: met4 tongue down from the sheet's lower-left corner past the met3 sheet to a met3 pad
    x = snap(f.a1_active[0] + DROP / 2)
    yd = snap(f.a1_outer[1] - DROP_CLEAR - DROP / 2)
    _poly(cell, "met4", [sheet, (x - DROP / 2, yd - DROP / 2, x + DROP / 2, sheet[1])])
    rect(cell, "met3", (x - DROP / 2, yd - DROP / 2, x + DROP / 2, yd + DROP / 2))
    _cut(cell, "via3", R.VIA3, x, yd)
    _cut(cell, "via2", R.VIA2, x, yd)
    return rect(cell, "met2", (x - XOUT_W / 2, f.bottom, x + XOUT_W / 2, yd + STUB_W / 2))


# ---- drawing: switches -------------------------------------------------------------------------
def _copy(cell: gdstk.Cell, src: gdstk.Cell, dx: float, dy: float) -> None:
    """Copy the drawing polygons of `src` (not pin shapes, not labels) into `cell`, moved by dx, dy."""
    for poly in src.get_polygons():
        if poly.datatype != PIN_DATATYPE:
            cell.add(gdstk.Polygon([(snap(x + dx), snap(y + dy)) for x, y in poly.points],
                                   layer=poly.layer, datatype=poly.datatype))


def _move(box: Box, dx: float, dy: float) -> Box:
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


def track_bands(f: Floor) -> list[tuple[float, float]]:
    """y ranges (um) taken by the met1 tracks of the A2 rows (with m1.2 spacing on both sides)."""
    n = len(bus_nets(f.plan))
    rows = sorted({u.box[1] for u in f.units if u.array == "A2" and not u.ring})
    return [(snap(track_y(f.plan, y0, "VSS") - R.M1_SPACE),
             snap(track_y(f.plan, y0, "VSS") + (n - 1) * TRACK_PITCH + TRACK_W + R.M1_SPACE)) for y0 in rows]


def _clear_of_tracks(f: Floor, ys: list[float]) -> float:
    """Smallest upward shift (um) that moves every met1 link centred at ys out of the A2 track bands."""
    half = TRACK_W / 2
    for band in track_bands(f):
        for y in ys:
            if y + half > band[0] + EPS and y - half < band[1] - EPS:
                return snap(band[1] + half - y)
    return 0.0


def switch_x(f: Floor) -> float:
    """Left x of the switch column: inside A1's first plate column (capm.10: the switches stay wholly under
    one plate)."""
    return snap(f.a1_active[0] + MARGIN)


def link_x(f: Floor) -> float:
    """Left x of the met2 landing where the D links step from met1 to met2 (right of the buses)."""
    return snap(bus_x(f, bus_nets(f.plan)[-1]) + BUS_PITCH + MARGIN)


def _place_switches(cell: gdstk.Cell, f: Floor) -> list:
    """Switch cells stacked bottom (bit 0) to top under A1's lower-left corner, each moved up until its
    met1 links (D and B) clear the A2 track bands; return [(k, pins, box)]."""
    x_left = switch_x(f)
    y = snap(f.a1_outer[1] + MARGIN)
    placed = []
    for k in range(f.plan.bits):
        w, nf = switch_size(k)
        d = nfet_01v8(w, SW_L_UM, nf)
        x0, y0, x1, y1 = bbox(d.cell)
        dx, dy = snap(x_left - x0), snap(y - y0)
        links = [(d.pins["D"].box[1] + d.pins["D"].box[3]) / 2, (d.pins["B"].box[1] + d.pins["B"].box[3]) / 2]
        while (shift := _clear_of_tracks(f, [snap(v + dy) for v in links])) > 0:
            dy = snap(dy + shift)
        _copy(cell, d.cell, dx, dy)
        placed.append((k, {n: _move(pin.box, dx, dy) for n, pin in d.pins.items()},
                       _move((x0, y0, x1, y1), dx, dy)))
        y = snap(dy + y1 + SW_GAP)
    return placed


def draw_switches(cell: gdstk.Cell, f: Floor, spans: dict) -> dict:
    """Switch column under A1, linked to the buses; draws the buses. Return the G and VSS pin boxes.

    D: bus -> via1 -> met1 across the other buses -> via1 -> met2 into the D plate.
    S and B: met1 joined; B: VSS bus -> met1 across the buses -> via1 -> met2 -> via1 onto the tap.
    Only met2 crosses A1's plate edge (capm.10); the column must lie under one plate (checked).
    G: met1 right to its own met2 lane, which runs down to the bank's bottom edge.
    spans: {net: (lowest, highest) track bottom y} from the A2 routing.
    """
    placed = _place_switches(cell, f)
    right = max(b[2] for _, _, b in placed)
    col = (min(b[0] for _, _, b in placed), min(b[1] for _, _, b in placed), snap(right + MARGIN +
                                                                                   f.plan.bits * BUS_PITCH),
           max(b[3] for _, _, b in placed))
    if not any(u.box[0] <= col[0] and u.box[1] <= col[1] and col[2] <= u.box[2] and col[3] <= u.box[3]
               for u in f.units if u.array == "A1"):
        raise ValueError(f"switch column {col} is not under one A1 plate (capm.10)")
    f.sw_box = (min(b[0] for _, _, b in placed), min(b[1] for _, _, b in placed),
                snap(right + MARGIN + f.plan.bits * BUS_PITCH), max(b[3] for _, _, b in placed))
    x_land = link_x(f)
    pins, lo = {}, dict(spans)
    for k, pn, box in placed:
        s, b, g, dr = pn["S"], pn["B"], pn["G"], pn["D"]
        rect(cell, "met1", (s[0], b[3], s[2], s[1]))                      # S to body tap
        vb = snap((b[1] + b[3]) / 2)
        bv = bus_x(f, "VSS")
        rect(cell, "met1", (bv, vb - TRACK_W / 2, x_land + BUS_W, vb + TRACK_W / 2))
        rect(cell, "met2", (x_land, vb - BUS_W / 2, b[0] + BUS_W, vb + BUS_W / 2))
        for x in (snap(bv + BUS_W / 2), snap(x_land + BUS_W / 2), snap(b[0] + BUS_W / 2)):
            _via1(cell, x, vb)
        yc = snap((dr[1] + dr[3]) / 2)
        bx = bus_x(f, f"nt{k}")
        rect(cell, "met1", (bx, yc - TRACK_W / 2, x_land + BUS_W, yc + TRACK_W / 2))
        _via1(cell, snap(bx + BUS_W / 2), yc)
        _via1(cell, snap(x_land + BUS_W / 2), yc)
        rect(cell, "met2", (x_land, yc - BUS_W / 2, dr[0] + BUS_W, yc + BUS_W / 2))
        lo[f"nt{k}"] = (min(lo[f"nt{k}"][0], yc - TRACK_W / 2), lo[f"nt{k}"][1])
        lane = snap(right + MARGIN + k * BUS_PITCH)
        gy = snap((g[1] + g[3]) / 2)
        rect(cell, "met1", (g[2] - R.M1_MIN_W, gy - TRACK_W / 2, lane + BUS_W, gy + TRACK_W / 2))
        _via1(cell, snap(lane + BUS_W / 2), gy)
        pins[f"G{k}"] = rect(cell, "met2", (lane, f.bottom, lane + BUS_W, gy + BUS_W / 2))
    for net, (y0, y1) in lo.items():
        bx = bus_x(f, net)
        top = max(y1 + TRACK_W, f.a1_outer[3]) if net == "VSS" else y1 + TRACK_W
        rect(cell, "met2", (bx, f.bottom if net == "VSS" else y0, bx + BUS_W, top))
    pins["VSS"] = (bus_x(f, "VSS"), f.bottom, bus_x(f, "VSS") + BUS_W, snap(f.bottom + PIN_L))
    return pins


def draw_joint(cell: gdstk.Cell, f: Floor) -> None:
    """met3 from the A2 frame over the bus column to A1's met3 sheet (VSS), via2 onto the VSS bus."""
    j = (f.a2_outer[2] - BAND, f.a1_outer[1], f.a1_outer[0] + R.M3_ENC_CAPM, f.a1_outer[3])
    rect(cell, "met3", j)
    bx = bus_x(f, "VSS")
    cuts(cell, "via2", (bx, j[1], bx + BUS_W, j[3]), R.VIA2, JOINT_VIA_SPACE, (BUS_W - R.VIA2) / 2,
         R.M2_ENC_VIA2_1DIR)
