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
from whirlo.layout.em import cuts_needed, wire_w
from whirlo.layout.units import M2_PAD_END, STUB_W, VIA_PAD_H, via_array

TRACK_W = snap_up(max(R.VIA1 + 2 * R.M2_ENC_VIA1, R.VIA2 + 2 * R.M2_ENC_VIA2))   # m2.4 / via2.4
# pitch: met2 spacing (m2.2), and the ends of two facing stubs (via1 pads) keep m1.2
TRACK_PITCH = snap_up(max(TRACK_W + R.M2_SPACE, VIA_PAD_H + R.M1_SPACE))
STUB_PITCH = snap_up(STUB_W + R.M1_SPACE)               # closest x of two stubs of other nets (m1.2)
TRACK_END = snap_up(max(M2_PAD_END, R.VIA2 / 2 + R.M2_ENC_VIA2_1DIR))   # track end past a cut
SPINE_GAP = snap_up(R.M1_SPACE + VIA_PAD_H)             # y gap of two nets sharing a spine column


TRACK_GAP = snap_up(2 * TRACK_END + R.M2_SPACE)        # x gap of two nets sharing a track (m2.2)


def stub_w(i_a: float) -> float:
    """Width of a met1 stub carrying i_a (A, either sign): STUB_W, or wider for a wide net (em.py)."""
    return wire_w(abs(i_a), STUB_W)


def pitch(wa: float, wb: float) -> float:
    """Closest x of two met1 stubs of other nets, widths wa and wb (m1.2); STUB_PITCH for two
    minimum stubs."""
    return snap_up((wa + wb) / 2 + R.M1_SPACE)


def track_end(w: float) -> float:
    """A track's met2 beyond its outermost element: a via's end enclosure, or half a wide stub."""
    return snap_up(max(TRACK_END, w / 2))


def _sw(e: tuple) -> float:
    return e[2] if len(e) > 2 else STUB_W


def assign_rows(below: list, above: list, spans: dict, ends: dict | None = None) -> dict | None:
    """Track row of every net of `spans` {net: (x0, x1)} (lowest row 0) for stubs below
    [(net, x[, width])] and above (same), or None if the order constraints are cyclic. Nets whose
    spans keep their track ends ({net: um}, default TRACK_END) and m2.2 apart share a row
    (left-edge packing, constraints respected)."""
    ends = ends or {}
    pred = {n: set() for n in spans}
    for eb in below:
        for ea in above:
            nb, xb, na, xa = eb[0], eb[1], ea[0], ea[1]
            if na != nb and abs(xa - xb) < pitch(_sw(ea), _sw(eb)) - 1e-6:
                pred[na].add(nb)
    rows, r = {}, 0
    while len(rows) < len(spans):
        ready = sorted((n for n in spans if n not in rows and all(rows.get(p, r) < r for p in pred[n])),
                       key=lambda n: (spans[n][0], spans[n][1], n))
        if not ready:
            return None
        end, last = None, None
        for n in ready:
            gap = ends.get(last, TRACK_END) + ends.get(n, TRACK_END) + R.M2_SPACE
            if end is None or spans[n][0] - end >= snap_up(gap) - 1e-6:
                rows[n], end, last = r, spans[n][1], n
        r += 1
    return rows


@dataclass
class Channel:
    """Track rows from y0 upwards, {net: row}; stubs [(net, x, y_pin, from_below, current A)] and
    landings [(net, x)] (via2 of MiM plates), both added by the block; a track spans its elements.
    widths: track width of the wide nets {net: um} (others TRACK_W); a row is as tall as its
    widest track plus m2.2."""
    y0: float
    rows: dict
    stubs: list = field(default_factory=list)
    landings: list = field(default_factory=list)
    widths: dict = field(default_factory=dict)

    @property
    def order(self) -> list:
        return list(self.rows)

    def w(self, net: str) -> float:
        return self.widths.get(net, TRACK_W)

    def _heights(self) -> list[float]:
        n = max(self.rows.values(), default=-1) + 1
        return [max([TRACK_PITCH] + [snap_up(self.w(k) + R.M2_SPACE) for k, r in self.rows.items() if r == i])
                for i in range(n)]

    @property
    def y(self) -> dict:
        h = self._heights()
        base = [snap(self.y0 + sum(h[:i])) for i in range(len(h))]
        return {n: snap(base[r] + h[r] / 2) for n, r in self.rows.items()}

    @property
    def y1(self) -> float:
        return snap(self.y0 + sum(self._heights()))

    def xs(self, net: str) -> list[float]:
        return [s[1] for s in self.stubs if s[0] == net] + [c[1] for c in self.landings if c[0] == net]

    def draw(self, cell: gdstk.Cell, left: dict) -> dict[str, Box]:
        """Stubs with their via1, tracks from left[net] (or their first element) to their last;
        return {net: track box}."""
        ys = self.y
        for net, x, yp, below, i in self.stubs:
            yt, ws = ys[net], stub_w(i)
            h = self.w(net) if self.w(net) > TRACK_W else VIA_PAD_H
            y0, y1 = (yp, yt + h / 2) if below else (yt - h / 2, yp)
            rect(cell, "met1", (x - ws / 2, y0, x + ws / 2, y1))
        for net in self.order:
            self._vias(cell, net, sorted({(s[1], s[4]) for s in self.stubs if s[0] == net}))
        out = {}
        for net in self.order:
            xs = self.xs(net)
            x0 = left.get(net, min(xs, default=None))
            if x0 is None:
                raise ValueError(f"channel track {net} has nothing on it")
            x1, e, w = max(xs + [x0]), track_end(self.w(net)), self.w(net)
            out[net] = rect(cell, "met2", (x0 - e, ys[net] - w / 2, x1 + e, ys[net] + w / 2))
        return out

    def _vias(self, cell: gdstk.Cell, net: str, stubs: list[tuple[float, float]]) -> None:
        """via1 on the net's track under each stub [(x, current)]: a minimum stub gets one cut; stubs
        of one net closer than their pitch (one from each side) are bridged in met1 at the track
        and share a via (via.2, m1.2); a wide stub gets an array over its overlap with the track."""
        if self.w(net) <= TRACK_W:
            if any(cuts_needed(abs(i)) > 1 for _, i in stubs):
                raise ValueError(f"track {net}: a stub needs several via1 on a minimum track")
            return self._vias_narrow(cell, net, [x for x, _ in stubs])
        yt, wt = self.y[net], self.w(net)
        groups: list[list[tuple[float, float]]] = []
        for x, i in stubs:
            if groups and x - groups[-1][-1][0] < pitch(stub_w(groups[-1][-1][1]), stub_w(i)) - 1e-6:
                groups[-1].append((x, i))
            else:
                groups.append([(x, i)])
        for g in groups:
            x0 = min(x - stub_w(i) / 2 for x, i in g)
            x1 = max(x + stub_w(i) / 2 for x, i in g)
            total = sum(abs(i) for _, i in g)
            if len(g) > 1 or cuts_needed(total) > 1:
                rect(cell, "met1", (x0, yt - wt / 2, x1, yt + wt / 2))
                via_array(cell, (x0, yt - wt / 2, x1, yt + wt / 2), total, f"track {net}")
            else:
                self._vias_narrow(cell, net, [g[0][0]])

    def _vias_narrow(self, cell: gdstk.Cell, net: str, xs: list[float]) -> None:
        yt, last = self.y[net], None
        for a, b in zip(xs, xs[1:]):
            if b - a < STUB_PITCH - 1e-6:
                rect(cell, "met1", (a, yt - VIA_PAD_H / 2, b, yt + VIA_PAD_H / 2))
        for x in xs:
            if last is None or x - last >= R.VIA1 + R.VIA1_SPACE - 1e-6:
                rect(cell, "via", (x - R.VIA1 / 2, yt - R.VIA1 / 2, x + R.VIA1 / 2, yt + R.VIA1 / 2))
                last = x


def spine_columns(spans: dict[str, tuple[float, float]], x_right: float,
                  widths: dict | None = None, pads: dict | None = None) -> dict[str, float]:
    """x of a met1 column per net {net: (y_lo, y_hi)}, packed leftwards from x_right (centre of
    the first column of minimum width): nets whose pads at the track heights keep m1.2 share a
    column (two minimum nets: SPINE_GAP between their spans); a column is as wide as its widest
    net (widths {net: um}, default STUB_W); pads {net: um} the pad height at its tracks (default
    VIA_PAD_H)."""
    widths, pads = widths or {}, pads or {}
    pad = {n: pads.get(n, VIA_PAD_H) for n in spans}
    cols: list[list[tuple[float, float, float]]] = []
    member: dict[str, int] = {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        lo, hi = spans[net]
        for k, used in enumerate(cols):
            if all(hi + (pad[net] + p) / 2 + R.M1_SPACE <= a + 1e-6 or lo - (pad[net] + p) / 2 - R.M1_SPACE >= b - 1e-6
                   for a, b, p in used):
                used.append((lo, hi, pad[net]))
                break
        else:
            cols.append([(lo, hi, pad[net])])
            k = len(cols) - 1
        member[net] = k
    cw = [max([STUB_W] + [widths.get(n, STUB_W) for n, k in member.items() if k == c]) for c in range(len(cols))]
    xc, right = [], snap(x_right + STUB_W / 2)
    for w in cw:
        x = snap(right - w / 2)
        xc.append(x)
        right = snap(x - w / 2 - R.M1_SPACE)
    return {n: xc[k] for n, k in member.items()}


def draw_spine(cell: gdstk.Cell, x: float, ys: list[float], w: float = STUB_W,
               tracks: list[float] | None = None, currents: list[float] | None = None) -> None:
    """A met1 column at x through the track heights ys, with a via1 on each; a column w wide
    (a wide net: tracks, the track widths at ys; currents, the current through each junction, A)
    has a via1 array over each track."""
    currents = currents or [0.0] * len(ys)
    if w <= STUB_W and all(cuts_needed(abs(i)) <= 1 for i in currents):
        rect(cell, "met1", (x - STUB_W / 2, min(ys) - VIA_PAD_H / 2, x + STUB_W / 2, max(ys) + VIA_PAD_H / 2))
        for y in ys:
            rect(cell, "via", (x - R.VIA1 / 2, y - R.VIA1 / 2, x + R.VIA1 / 2, y + R.VIA1 / 2))
        return
    tracks = tracks or [TRACK_W] * len(ys)
    lo = min(y - t / 2 for y, t in zip(ys, tracks))
    hi = max(y + t / 2 for y, t in zip(ys, tracks))
    rect(cell, "met1", (x - w / 2, lo, x + w / 2, hi))
    for y, t, i in zip(ys, tracks, currents):
        via_array(cell, (x - w / 2, y - t / 2, x + w / 2, y + t / 2), i, "spine")
