"""Routing of the block generator: one channel of horizontal met2 tracks per band, reached by
vertical met1 stubs, and a spine of vertical met1 columns left of the bands that joins a net's
tracks in several channels (gdstk, um).

A channel has one track per net; nets whose x spans do not overlap share a row of tracks. A stub
from the row below runs up from its pin to its net's track; one from the row above runs down. Two
stubs of different nets closer than a stub pitch in x fix the order of their tracks (the lower row's
net must lie below); `assign_rows` packs the rows under these constraints and returns None when they
form a cycle (the caller then shifts the upper row). Only met1 and met2 are used, so a channel may run under a MiM.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, rect, snap, snap_up
from whirlo.layout.units import M2_PAD_END, STUB_W, VIA_PAD_H

TRACK_W = snap_up(max(R.VIA1 + 2 * R.M2_ENC_VIA1, R.VIA2 + 2 * R.M2_ENC_VIA2))   # m2.4 / via2.4
# pitch: met2 spacing (m2.2), and the ends of two facing stubs (via1 pads) keep m1.2
TRACK_PITCH = snap_up(max(TRACK_W + R.M2_SPACE, VIA_PAD_H + R.M1_SPACE))
STUB_PITCH = snap_up(STUB_W + R.M1_SPACE)               # closest x of two stubs of other nets (m1.2)
TRACK_END = snap_up(max(M2_PAD_END, R.VIA2 / 2 + R.M2_ENC_VIA2_1DIR))   # track end past a cut
SPINE_GAP = snap_up(R.M1_SPACE + VIA_PAD_H)             # y gap of two nets sharing a spine column


TRACK_GAP = snap_up(2 * TRACK_END + R.M2_SPACE)        # x gap of two nets sharing a track (m2.2)


def assign_rows(below: list, above: list, spans: dict) -> dict | None:
    """Track row of every net of `spans` {net: (x0, x1)} (lowest row 0) for stubs below
    [(net, x)] and above [(net, x)], or None if the order constraints are cyclic. Nets whose
    spans keep TRACK_GAP apart share a row (left-edge packing, constraints respected)."""
    pred = {n: set() for n in spans}
    for nb, xb in below:
        for na, xa in above:
            if na != nb and abs(xa - xb) < STUB_PITCH - 1e-6:
                pred[na].add(nb)
    rows, r = {}, 0
    while len(rows) < len(spans):
        ready = sorted((n for n in spans if n not in rows and all(rows.get(p, r) < r for p in pred[n])),
                       key=lambda n: (spans[n][0], spans[n][1], n))
        if not ready:
            return None
        end = None
        for n in ready:
            if end is None or spans[n][0] - end >= TRACK_GAP - 1e-6:
                rows[n], end = r, spans[n][1]
        r += 1
    return rows


@dataclass
class Channel:
    """Track rows from y0 upwards, {net: row}; stubs [(net, x, y_pin, from_below)] and landings
    [(net, x)] (via2 of MiM plates), both added by the block; a track spans its elements."""
    y0: float
    rows: dict
    stubs: list = field(default_factory=list)
    landings: list = field(default_factory=list)

    @property
    def order(self) -> list:
        return list(self.rows)

    @property
    def y(self) -> dict:
        return {n: snap(self.y0 + (r + 0.5) * TRACK_PITCH) for n, r in self.rows.items()}

    @property
    def y1(self) -> float:
        return snap(self.y0 + (max(self.rows.values(), default=-1) + 1) * TRACK_PITCH)

    def xs(self, net: str) -> list[float]:
        return [s[1] for s in self.stubs if s[0] == net] + [c[1] for c in self.landings if c[0] == net]

    def draw(self, cell: gdstk.Cell, left: dict) -> dict[str, Box]:
        """Stubs with their via1, tracks from left[net] (or their first element) to their last;
        return {net: track box}."""
        ys = self.y
        for net, x, yp, below in self.stubs:
            yt = ys[net]
            y0, y1 = (yp, yt + VIA_PAD_H / 2) if below else (yt - VIA_PAD_H / 2, yp)
            rect(cell, "met1", (x - STUB_W / 2, y0, x + STUB_W / 2, y1))
        for net in self.order:
            self._vias(cell, net, sorted({s[1] for s in self.stubs if s[0] == net}))
        out = {}
        for net in self.order:
            xs = self.xs(net)
            x0 = left.get(net, min(xs, default=None))
            if x0 is None:
                raise ValueError(f"channel track {net} has nothing on it")
            x1 = max(xs + [x0])
            out[net] = rect(cell, "met2", (x0 - TRACK_END, ys[net] - TRACK_W / 2, x1 + TRACK_END,
                                           ys[net] + TRACK_W / 2))
        return out

    def _vias(self, cell: gdstk.Cell, net: str, xs: list[float]) -> None:
        """One via1 per stub on the net's track; stubs of one net closer than a stub pitch (one
        from each side) are bridged in met1 at the track and share a via (via.2, m1.2)."""
        yt, last = self.y[net], None
        for a, b in zip(xs, xs[1:]):
            if b - a < STUB_PITCH - 1e-6:
                rect(cell, "met1", (a, yt - VIA_PAD_H / 2, b, yt + VIA_PAD_H / 2))
        for x in xs:
            if last is None or x - last >= R.VIA1 + R.VIA1_SPACE - 1e-6:
                rect(cell, "via", (x - R.VIA1 / 2, yt - R.VIA1 / 2, x + R.VIA1 / 2, yt + R.VIA1 / 2))
                last = x


def spine_columns(spans: dict[str, tuple[float, float]], x_right: float) -> dict[str, float]:
    """x of a met1 column per net {net: (y_lo, y_hi)}, packed leftwards from x_right: nets whose
    y spans are SPINE_GAP apart share a column."""
    cols: list[list[tuple[float, float]]] = []
    out = {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        lo, hi = spans[net]
        for k, used in enumerate(cols):
            if all(hi + SPINE_GAP <= a or lo - SPINE_GAP >= b for a, b in used):
                used.append((lo, hi))
                break
        else:
            cols.append([(lo, hi)])
            k = len(cols) - 1
        out[net] = snap(x_right - k * STUB_PITCH)
    return out


def draw_spine(cell: gdstk.Cell, x: float, ys: list[float]) -> None:
    """A met1 column at x through the track heights ys, with a via1 on each."""
    rect(cell, "met1", (x - STUB_W / 2, min(ys) - VIA_PAD_H / 2, x + STUB_W / 2, max(ys) + VIA_PAD_H / 2))
    for y in ys:
        rect(cell, "via", (x - R.VIA1 / 2, y - R.VIA1 / 2, x + R.VIA1 / 2, y + R.VIA1 / 2))
