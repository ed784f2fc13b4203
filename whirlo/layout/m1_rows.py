"""Row helpers with met1-only stubs (from the first amp_loop generator), kept for squarer.py: rows
placed from a free x, stubs that reach a route_rows.Channel on met1 only (jogging a shadowed drain
right in met2), a top-row slide that avoids stub collisions, and a met2 strap joining two VSS rails.
New blocks use whirlo/layout/block.py instead.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, bbox, grow, rect, snap, snap_up
from whirlo.layout.mos import STRIP_W
from whirlo.layout.route_rows import INST_GAP, STUB1_W, TRACK_W, VIA12_PAD, Channel, layer_box, mos_pins

JOG_ROOM = snap_up(R.M1_SPACE + STUB1_W)     # room right of a device whose drain jogs (m1.2)
SLIDE_STEP = snap_up(TRACK_W)     # top-row search step along x
SLIDE_MAX = 40                    # search steps before giving up


def split_fingers(gen, fw: float, l_um: float, n: int) -> tuple[float, int]:
    """(finger W, fingers) of a device drawn by primitive `gen`: a finger width whose contact
    column leaves the body tap closer than difftap.3 to the diffusion is drawn as twice the
    fingers at half the width (same total W and L; netgen adds parallel fingers)."""
    for _ in range(4):
        d = gen(fw, l_um, n, name="probe")
        b, diff = d.pins["B"].box, layer_box(d.cell, "diff")
        if diff[1] - b[3] >= R.DIFF_SPACE - 1e-6:
            return fw, n
        fw, n = snap(fw / 2), 2 * n
    raise ValueError(f"no legal finger split of {gen.__name__} W={fw} L={l_um}")


def row_at(top: gdstk.Cell, spec: list, flip: bool, y_tap: float, x0: float, room: dict) -> list:
    """Place a row of MOS from x0 with body taps at y_tap (as route_rows.mos_row, but the start x
    is free); room {inst: extra gap after it}. Return [(spec, pins)]."""
    out, x = [], x0
    for s in spec:
        d = s[1](s[2], s[3], s[4], name=f"{top.name}_{s[0]}")
        b = d.pins["B"].box
        y = y_tap + b[3] if flip else y_tap - b[1]
        pins = mos_pins(d, x - bbox(d.cell)[0], y, flip, top)
        out.append((s, pins))
        x = pins["bbox"][2] + INST_GAP + room.get(s[0], 0.0)
    return out


def _clear(bar: Box, x: float) -> bool:
    """True when a met1 stub at x passes beside gate bar `bar` at m1.2 spacing."""
    return x + STUB1_W / 2 + R.M1_SPACE <= bar[0] + 1e-6 or x - STUB1_W / 2 - R.M1_SPACE >= bar[2] - 1e-6


def needs_jog(s: tuple) -> bool:
    """A single device whose drain column is shadowed by its gate bar (nf > 1 or short L)."""
    d = s[1](s[2], s[3], s[4], name="probe")
    if "DJ" in d.pins:
        return False
    return not _clear(d.pins["G"].box, snap(d.pins["D"].box[0] + STRIP_W / 2))


def s_shift(s: tuple, body: str) -> float:
    """Extra room (um) left of a single device whose source stub must pass left of its gate bar."""
    if dict(zip("DGS", s[5:8]))["S"] == body:
        return 0.0
    d = s[1](s[2], s[3], s[4], name="probe")
    if "DJ" in d.pins:
        return 0.0
    sb, g = d.pins["S"].box, d.pins["G"].box
    if _clear(g, snap(sb[0] + STRIP_W / 2)):
        return 0.0
    return snap_up(max(0.0, sb[0] - (g[0] - R.M1_SPACE - STUB1_W)))


def m1_stubs(ch: Channel, cell: gdstk.Cell, s: tuple, pins: dict, body: str, up: bool,
              skip: str = "") -> None:
    """Route a placed MOS to ch with met1 stubs only (up: the device is below ch). D: from the drain
    column, or by a met2 jog right of the device, or from an array's drain strap; S: tied to the tap
    when it is the body, else from source column 0 (or an array's source strip). skip: a terminal
    left unrouted (planted missing connection)."""
    nets = dict(zip("DGS", s[5:8]))
    g = pins["G"]
    if skip != "G":
        ch.stub(nets["G"], "met1", snap((g[0] + g[2]) / 2), g[3] if up else g[1])
    d = pins["D"]
    if "DJ" in pins:                                  # finger array: its drain strap
        dj = pins["DJ"]
        x, y = snap((dj[0] + dj[2]) / 2), snap(dj[3] - VIA12_PAD / 2)
        rect(cell, "via", grow((x, y, x, y), R.VIA1 / 2))
    else:
        x, y = snap(d[0] + STRIP_W / 2), snap((d[1] + d[3]) / 2)
        if not _clear(g, x):                          # jog right in met2 to a via1
            right = max(pins[k][2] for k in ("G", "S", "B", "D"))
            x = snap(right + R.M1_SPACE + STUB1_W / 2)
            h = R.VIA1 / 2 + R.M2_ENC_VIA1_1DIR
            rect(cell, "met2", (d[2] - R.GRID, y - h, x + R.VIA1 / 2 + R.M2_ENC_VIA1_1DIR, y + h))
            rect(cell, "via", grow((x, y, x, y), R.VIA1 / 2))
    if skip != "D":
        ch.stub(nets["D"], "met1", x, y)
    sb, b = pins["S"], pins["B"]
    if nets["S"] == body:
        lo, hi = (b, sb) if up else (sb, b)
        rect(cell, "met1", (sb[0], lo[3], min(sb[2], b[2]), hi[1]))
        return
    # stub end kept inside the source bus/strip (the tap lies m1.2 beyond it)
    y = snap(sb[1] + STUB1_W / 2) if up else snap(sb[3] - STUB1_W / 2)
    if "DJ" in pins:                                  # array: its met1 source strip
        x = snap((sb[0] + sb[2]) / 2)
    else:
        x = snap(sb[0] + STRIP_W / 2)
        if not _clear(g, x):                          # shift left of the gate bar, bus extended to it
            x = snap(g[0] - R.M1_SPACE - STUB1_W / 2)
            if x - STUB1_W / 2 < sb[0]:
                rect(cell, "met1", (x - STUB1_W / 2, sb[1], sb[0] + R.GRID, sb[3]))
    if skip != "S":
        ch.stub(nets["S"], "met1", x, y)


def slide(ch: Channel, prow_s: list, y_tap: float, x0: float, room: dict, extra=None) -> float:
    """First x (from x0, in SLIDE_STEP) at which the top row's stubs meet no other net's stub.
    extra(ch, prow): adds the stubs a caller draws beside the row (tried with it)."""
    base = list(ch.stubs)
    for k in range(SLIDE_MAX):
        x = snap(x0 + k * SLIDE_STEP)
        probe = gdstk.Cell("probe_top")
        ch.stubs = list(base)
        for s, pins in row_at(probe, prow_s, True, y_tap, x, room):
            m1_stubs(ch, probe, s, pins, "VDD", False)
        if extra:
            extra(ch, row_at(probe, prow_s, True, y_tap, x, room))
        try:
            ch.check()
            ch.stubs = base
            return x
        except ValueError:
            continue
    ch.stubs = base
    raise ValueError("no top-row position without stub collisions")


def vss_strap(top: gdstk.Cell, tracks: dict, vss_n: Box, vss_p: Box) -> None:
    """Join the bottom VSS rail and the top row's p-tap rail by a met2 strap right of every
    track and shape (the rails are extended to it in met1, via1 on both)."""
    xs = snap(max(bbox(top)[2], max(t[2] for t in tracks.values()) + R.M2_SPACE) + VIA12_PAD / 2)
    for r in (vss_n, vss_p):
        rect(top, "met1", (r[2] - R.GRID, r[1], xs + STUB1_W / 2, r[3]))
        rect(top, "via", grow((xs, snap((r[1] + r[3]) / 2)) * 2, R.VIA1 / 2))
    rect(top, "met2", (xs - VIA12_PAD / 2, vss_n[1], xs + VIA12_PAD / 2, vss_p[3]))
