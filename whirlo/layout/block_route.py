"""Routing and late MiMs of the block generator (whirlo/layout/block.py): spine columns joining a net's
tracks in several bands, the tracks themselves with the pins at the left edge, and the MiMs of
`caps_over` bands placed over the whole block once every band is drawn (gdstk, um)."""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.channel import TRACK_END, draw_spine, spine_columns, track_end
from whirlo.layout.geom import label, snap, snap_up
from whirlo.layout.mim_row import CAP_HALO, cap_row
from whirlo.layout.units import STUB_W

SPINE_MARGIN = snap_up(R.M1_SPACE + STUB_W / 2 + R.M2_SPACE)
PIN_LEN = snap_up(2 * TRACK_END)           # pin shape length at a track's left end


def caps_over(top: gdstk.Cell, later: list, y_top: float) -> float:
    """Caps of `caps_over` bands over the block's height [0, y_top], each covering its own
    channel's tracks; return the top y of the highest capm (plus its halo)."""
    y_end = y_top
    for spec, cap_x, ch, lands in later:
        ch.landings, _, yc = cap_row(top, spec, cap_x, ch.y, y_top / 2, CAP_HALO)
        if sorted(ch.landings) != sorted(lands):
            raise ValueError("cap landings differ from the ones the channel was packed for")
        y_end = max(y_end, yc + CAP_HALO)
    return y_end


def check_caps_apart(top: gdstk.Cell) -> None:
    """Every two capm shapes keep the across-band gap (capm.2b/capm.11 with margin): caps over
    the whole block must not land on another band's caps."""
    lay, dt = R.DRAW["capm"]
    boxes = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (lay, dt)]
    for i, (a0, a1) in enumerate(boxes):
        for b0, b1 in boxes[i + 1:]:
            gap = max(b0[0] - a1[0], a0[0] - b1[0], b0[1] - a1[1], a0[1] - b1[1])
            if gap < 2 * CAP_HALO - 1e-6:
                raise ValueError(f"MiMs {gap:.2f} um apart at {a0}, {b0}")


def route(top: gdstk.Cell, chans: list, ports: list, anchored: set, planned: dict, sizes: tuple) -> dict:
    """Spine columns for nets in several channels, tracks (ports to the left edge), pins.
    Only `anchored` nets (packed without row sharing to their left) may run left. planned: {net:
    bands that may carry it}; sizes: flows.widths() of the wide nets (column widths, junction
    currents, the band of a port's pin)."""
    _, col_w, junction, pin_band = sizes
    where: dict[str, list[int]] = {}
    for i, ch in enumerate(chans):
        for n in ch.order:
            where.setdefault(n, []).append(i)
    missing = [p for p in ports if p not in where]
    if missing:
        raise ValueError(f"ports without any connection in the plan: {missing}")
    spans = {n: (min(chans[i].y[n] for i in ix), max(chans[i].y[n] for i in ix))
             for n, ix in where.items() if len(ix) > 1}
    if set(spans) - anchored:
        raise ValueError(f"nets in several bands not foreseen by the plan pass: {set(spans) - anchored}")
    wide = {n: w for n, w in col_w.items() if n in spans}
    pads = {n: max(chans[i].w(n) for i in where[n]) for n in wide}
    x_right = -snap_up(R.M1_SPACE + max([STUB_W] + list(wide.values())) / 2 + TRACK_END)
    cols = spine_columns(spans, x_right, wide, pads)
    x_edge = snap(min([x - wide.get(n, STUB_W) / 2 for n, x in cols.items()], default=-STUB_W / 2)
                  - SPINE_MARGIN)
    for n, x in cols.items():
        cur = [junction[n][planned[n].index(i)] if n in junction else 0.0 for i in where[n]]
        draw_spine(top, x, [chans[i].y[n] for i in where[n]], wide.get(n, STUB_W),
                   [chans[i].w(n) for i in where[n]], cur)
    pins = {}
    for i, ch in enumerate(chans):
        left = {n: (x_edge + track_end(ch.w(n)) if n in ports else cols[n]) for n in ch.order
                if n in ports or n in cols}
        tracks = ch.draw(top, left)
        for n in ports:
            home = pin_band.get(n, i) if pin_band.get(n) in where.get(n, []) else where[n][0]
            if n in tracks and n not in pins and i == home:
                t = tracks[n]
                pins[n] = label(top, n, "met2", (t[0], t[1], t[0] + PIN_LEN, t[3]))
    return pins
