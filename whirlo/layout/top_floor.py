"""Floorplan and routing of a top cell on channels (whirlo/layout/channels.py): which channel every pin
uses (plan), where every block and channel goes (place) and the drawing of tracks, stubs and pins (route).
The top cell's own choices (cap block, track order and widths, margins) come in a Style.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from whirlo.layout import channels as C
from whirlo.layout.channel import assign_rows
from whirlo.layout.geom import Box, snap


JOG = 0.5                                   # a stub's layer change this far outside its pin (m1.2 + pad)
INTO = 0.1                                  # a stub overlaps its pin's outer end by this much (same layer)


@dataclass(frozen=True)
class Style:
    """Top-cell choices: cap block above H0 (None: none), block whose crystal pins the cap's are centred over,
    track order (top to bottom), track widths {net: um}, die margin, gap in a stack, left-edge pin pad length."""
    cap: str | None
    align: str
    order: tuple
    wide: dict
    margin: float
    stack_gap: float
    io_pad: float


def slot_names(slot) -> tuple:
    """The instance names of a FLOOR slot (one name or a stack)."""
    return (slot,) if isinstance(slot, str) else tuple(slot)


def row_names(row) -> list[str]:
    """Every instance name of a row, slot by slot."""
    return [n for slot in row for n in slot_names(slot)]


# ---- channel plan --------------------------------------------------------------------------------
def _order(nets, st: "Style") -> list[str]:
    """Nets in track order, low to high across a channel (st.order is top to bottom / right to left)."""
    rank = {n: i for i, n in enumerate(st.order)}
    return sorted(set(nets), key=lambda n: (-rank.get(n, len(st.order)), n))


def _h_order(nets, came: dict, st: "Style") -> list[str]:
    """H channel track order, low to high: nets reached only from below, then from both sides (or only by
    the trunk), then only from above. A stub then crosses only tracks of its own side's group, so stubs
    from above and below can meet only in the middle group (check() names any that do). A V channel
    between two blocks is ordered alike, left to right ("below": the left block's right-edge pins)."""
    group = {n: (0 if came.get(n) == {"below"} else 2 if came.get(n) == {"above"} else 1) for n in nets}
    return sorted(_order(nets, st), key=lambda n: group[n])


@dataclass
class Plan:
    """Channel assignment: H channels 0..rows, V channels {(row, i)}, the trunk; pins per channel."""
    h: list
    v: dict
    trunk: C.Chan
    pin_chan: dict            # (inst, pin) -> channel
    rises: dict               # (row, i) -> nets whose V track rises into H[row]
    trunk_span: dict          # net -> (first, last) H channel index
    io_chan: dict             # port -> H channel index of its pin (the first channel the net is on)
    falls: dict               # (row, i) -> nets whose V track descends into H[row + 1]


def plan(insts: dict, rows: list[list[str]], io: list[str], st: "Style") -> Plan:
    """Assign every pin to a channel, decide risers and trunk nets, fill the channels' net lists."""
    n = len(rows)
    h = [C.Chan(f"H{r}", "H") for r in range(n + 1)]
    v = {(r, i): C.Chan(f"V{r}_{i}", "V") for r, row in enumerate(rows) for i in range(len(row) + 1)}
    trunk = C.Chan("trunk", "V")
    pin_chan, h_nets, v_pins = {}, [set() for _ in h], {}
    came: list[dict] = [{} for _ in h]             # per H channel: net -> {"above", "below"} of its stubs
    for p in (insts[st.cap].pins() if st.cap else []):
        if p.side != "B":
            raise ValueError(f"{st.cap}.{p.pin} is on side {p.side}; the bank's pins must face H0 (bottom)")
        pin_chan[(st.cap, p.pin)] = h[0]
        h_nets[0].add(p.net)
        came[0].setdefault(p.net, set()).add("above")
    net_places: dict[str, set] = {}
    for r, row in enumerate(rows):
        for i, slot in enumerate(row):
            for j, name in enumerate(slot):
                for p in insts[name].pins():
                    if (p.side == "T" and j > 0) or (p.side == "B" and j < len(slot) - 1):
                        raise ValueError(f"{name}.{p.pin} on side {p.side} inside the stack {slot}")
                    key = {"L": ("v", (r, i)), "R": ("v", (r, i + 1)), "T": ("h", r), "B": ("h", r + 1)}[p.side]
                    if key[0] == "h":
                        pin_chan[(name, p.pin)] = h[key[1]]
                        h_nets[key[1]].add(p.net)
                        came[key[1]].setdefault(p.net, set()).add("below" if p.side == "T" else "above")
                    else:
                        pin_chan[(name, p.pin)] = v[key[1]]
                        v_pins.setdefault(key[1], []).append(p)
                    net_places.setdefault(p.net, set()).add(key)
    for p in (insts[st.cap].pins() if st.cap else []):
        net_places.setdefault(p.net, set()).add(("h", 0))
    for net in io:
        net_places.setdefault(net, set()).add(("io",))     # a port always leaves its V channel
    rises, falls = {}, {}
    for key, ps in v_pins.items():
        for p in ps:
            if net_places[p.net] != {("v", key)}:           # the net leaves this V channel
                if _falls(net_places[p.net] - {("v", key)}, key[0]):
                    falls.setdefault(key, set()).add(p.net)
                    h_nets[key[0] + 1].add(p.net)
                    came[key[0] + 1].setdefault(p.net, set()).add("above")
                    continue
                rises.setdefault(key, set()).add(p.net)
                h_nets[key[0]].add(p.net)
                came[key[0]].setdefault(p.net, set()).add("below")
    span = {}
    for net in set().union(*h_nets):
        idx = [k for k, s in enumerate(h_nets) if net in s]
        if len(idx) > 1:
            span[net] = (min(idx), max(idx))       # the trunk joins only the channels the net is on
    for k, c in enumerate(h):
        c.nets = _h_order(h_nets[k], came[k], st)
    for key, c in v.items():
        sides = {}
        for p in v_pins.get(key, []):
            sides.setdefault(p.net, set()).add("below" if p.side == "R" else "above")
        c.nets = _h_order(sides, sides, st)
    trunk.nets = _order(set(span).union(*(v[(r, 0)].nets for r in range(n))), st)
    io_chan = {}
    for net in io:
        k = next((k for k, s in enumerate(h_nets) if net in s), None)
        if k is None:
            raise ValueError(f"port {net} reaches no channel (no block pin on it)")
        io_chan[net] = k
    return Plan(h, v, trunk, pin_chan, rises, span, io_chan, falls)


def _falls(others: set, r: int) -> bool:
    """A net leaving a V channel of row r joins the H channel below the row (not the one above) when every
    other place of it lies below H[r]: H channels from H[r + 1], V channels of this row (they fall as well)
    or of rows below (a port's pin goes wherever its track is). It then reaches them without the trunk
    and without a track in H[r]."""
    rows = [k if kind == "h" else k[0] + 1 for kind, *rest in others if kind != "io" for k in rest]
    return bool(rows) and min(rows) > r


# ---- placement -------------------------------------------------------------------------------------
def place(insts: dict, rows: list[list[str]], pl: Plan, st: "Style", shift: dict | None = None) -> Box:
    """Set every instance origin and channel position; return the die box (lower-left at 0, 0).
    shift: {row: um} moves a row's first slot right of the trunk by that much (the top aligns rows with it)."""
    w = st.wide
    trunk_w = pl.trunk.size(w)
    shift = shift or {}
    # y from the top (0) downward, shifted at the end
    y = snap(-st.margin)
    if st.cap:
        cap = insts[st.cap]
        cw, ch = cap.size
        y = snap(y - ch)
        cap_y = y
    y = snap(y - pl.h[0].size(w))
    pl.h[0].at = y
    row_x1 = []
    for r, row in enumerate(rows):
        hmax = 0.0
        x = snap(trunk_w + shift.get(r, 0.0))
        for i, slot in enumerate(row):
            if i > 0:
                pl.v[(r, i)].at = x
                x = snap(x + pl.v[(r, i)].size(w))
            yc = y
            for nm in slot:
                bw, bh = insts[nm].size
                insts[nm].origin = (x, snap(yc - bh))
                yc = snap(yc - bh - st.stack_gap)
            hmax = max(hmax, snap(y - yc - st.stack_gap))
            x = snap(x + max(insts[nm].size[0] for nm in slot))
        pl.v[(r, len(row))].at = x
        if pl.v[(r, len(row))].nets:
            x = snap(x + pl.v[(r, len(row))].size(w))
        row_x1.append(x)
        y = snap(y - hmax - pl.h[r + 1].size(w))
        pl.h[r + 1].at = y
    x1 = max(row_x1)
    if st.cap:
        # bank: its crystal pins above the amplifier's, inside the die
        core = [nm for row in rows for nm in row_names(row) if nm == st.align]
        cx = 0.0
        if core:
            a = {p.net: p.box for p in insts[core[0]].pins()}
            cap.origin = (0.0, cap_y)
            b = {p.net: p.box for p in cap.pins()}
            cx = snap(sum((a[n][0] + a[n][2]) / 2 - (b[n][0] + b[n][2]) / 2 for n in ("XIN", "XOUT")) / 2)
        cx = min(max(cx, trunk_w), max(x1 - cw, trunk_w))
        cap.origin = (cx, cap_y)
        x1 = max(x1, snap(cx + cw))
    dy = -y
    for inst in insts.values():
        inst.origin = (inst.origin[0], snap(inst.origin[1] + dy))
    for c in pl.h:
        c.at = snap(c.at + dy)
    pl.trunk.at = 0.0
    return (0.0, 0.0, snap(x1 + st.margin), snap(dy))


# ---- shared track rows -----------------------------------------------------------------------------
def share(insts: dict, rows: list[list[str]], pl: Plan, io: list[str], st: "Style") -> None:
    """After a first place(): let the nets of each H channel whose tracks do not overlap in x share a row
    (channel.assign_rows: a stub from below and one from above closer than a stub pitch keep the lower
    net's track below; None on a cycle keeps one row per net). Only y changes: place() again after it."""
    for c in [*pl.v.values(), pl.trunk]:
        c.lay(st.wide)
    for k, c in enumerate(pl.h):
        below, above, xs = [], [], {}

        def add(net: str, x0: float, x1: float, sides: str) -> None:
            xs.setdefault(net, []).append((x0, x1))
            for side, out in (("b", below), ("a", above)):
                if side in sides:
                    out.append((net, (x0 + x1) / 2, x1 - x0))

        for name in [n for row in rows for n in row_names(row)]:
            for p in insts[name].pins():
                if pl.pin_chan[(name, p.pin)] is c:
                    add(p.net, *_across(p.box[0], p.box[2], p.net, st), "b" if p.side == "T" else "a")
        for (r, i), vc in pl.v.items():
            chan = pl.trunk if i == 0 else vc
            for joins, kk, side in ((pl.rises, r, "b"), (pl.falls, r + 1, "a")):
                for net in joins.get((r, i), set()) if kk == k else ():
                    if not (i == 0 and net in pl.trunk_span):
                        add(net, *chan.tracks[net], side)
        for net in pl.trunk_span:
            if net in c.nets:
                add(net, *pl.trunk.tracks[net], "ab")           # the trunk may pass through the channel
        for net in io:
            if pl.io_chan[net] == k:
                add(net, 0.0, st.io_pad, "")
        spans = {n: (min(a for a, _ in v) - C.SPACE / 2, max(b for _, b in v) + C.SPACE / 2) for n, v in xs.items()}
        got = assign_rows(below, above, spans, {n: 0.0 for n in spans}) if set(spans) == set(c.nets) else None
        if got is not None:
            group = {n: g for g, n in enumerate(c.nets)}          # rows keep _h_order within a row's nets
            c.rows = got
            c.nets = sorted(c.nets, key=lambda n: (got[n], group[n]))


# ---- routing ---------------------------------------------------------------------------------------
def _untangle(c: C.Chan, stubs: list) -> None:
    """Reorder a V channel's tracks (same nets, so the same width) so that no stub from its left block's
    right-edge pins runs past the track of another net whose stub, from the right block's left-edge pins,
    lies at the same height: such a pair fixes their order (the left one's track first). Stubs are
    [(pin, (y0, y1))]. Kept as it was where the constraints form a cycle (check() names what meets)."""
    near = [(a.net, b.net) for a, (a0, a1) in stubs if a.side == "R" for b, (b0, b1) in stubs
            if b.side == "L" and a.net != b.net and a0 < b1 + C.SPACE and b0 < a1 + C.SPACE]
    before = {n: {a for a, b in near if b == n} for n in c.nets}
    out, left = [], list(c.nets)
    while left:
        free = [n for n in left if not before[n] - set(out)]
        if not free:
            return
        out.append(free[0])
        left.remove(free[0])
    c.nets = out


def _width(net: str, st: "Style") -> float:
    return st.wide.get(net, C.TW)


def route(top: gdstk.Cell, insts: dict, rows: list[list[str]], pl: Plan, die: Box,
          io: list[str], st: "Style") -> tuple[C.Router, dict]:
    """Draw every track, stub and via; return the router (shapes) and the top-level pin boxes."""
    rt = C.Router(top)
    for (r, i), c in pl.v.items():
        if i > 0:
            _untangle(c, [(p, _across(p.box[1], p.box[3], p.net, st)) for nm in row_names(rows[r])
                          for p in insts[nm].pins() if pl.pin_chan[(nm, p.pin)] is c])
    for c in [*pl.h, *pl.v.values(), pl.trunk]:
        c.lay(st.wide)
    reach: dict[tuple[str, str], list] = {}        # (H channel, net) -> x ranges touching it

    def touch(c: C.Chan, net: str, x0: float, x1: float) -> None:
        reach.setdefault((c.name, net), []).append((x0, x1))

    # vertical stubs of T/B pins into their H channel
    for name, inst in insts.items():
        for p in inst.pins():
            c = pl.pin_chan[(name, p.pin)]
            if c.kind == "H":
                _vstub(rt, p, c, st)
                touch(c, p.net, p.box[0], p.box[2])
    # V channels: horizontal stubs, tracks, risers
    trunk_lo: dict[str, float] = {}
    trunk_hi: dict[str, float] = {}
    for (r, i), c in pl.v.items():
        chan = pl.trunk if i == 0 else c
        ys: dict[str, list] = {}
        for nm in row_names(rows[r]):
            for p in insts[nm].pins():
                if pl.pin_chan[(nm, p.pin)] is c:
                    ys.setdefault(p.net, []).append(_hstub(rt, p, chan, st))
        for net, spans in ys.items():
            if i == 0 and net in pl.trunk_span:     # drawn with the trunk, down (or up) to this pin
                trunk_lo[net] = min(trunk_lo.get(net, spans[0][0]), *(s[0] for s in spans))
                trunk_hi[net] = max(trunk_hi.get(net, spans[0][1]), *(s[1] for s in spans))
                continue
            lo = min(s[0] for s in spans)
            hi = max(s[1] for s in spans)
            for joins, hc in ((pl.rises, pl.h[r]), (pl.falls, pl.h[r + 1])):
                if net in joins.get((r, i), set()):
                    lo, hi = min(lo, hc.tracks[net][0]), max(hi, hc.tracks[net][1])
                    x0, x1 = chan.tracks[net]
                    touch(hc, net, x0, x1)
                    rt.via1((x0, hc.tracks[net][0], x1, hc.tracks[net][1]), net)
            x0, x1 = chan.tracks[net]
            rt.box("met2", (x0, lo, x1, hi), net)
    # trunk: from the lowest to the highest H channel of each multi-channel net (and its trunk pins)
    for net, (a, b) in pl.trunk_span.items():
        x0, x1 = pl.trunk.tracks[net]
        hi = max(pl.h[a].tracks[net][1], trunk_hi.get(net, pl.h[a].tracks[net][1]))
        lo = min(pl.h[b].tracks[net][0], trunk_lo.get(net, pl.h[b].tracks[net][0]))
        for k in [k for k in range(a, b + 1) if net in pl.h[k].tracks]:
            t = pl.h[k].tracks[net]
            touch(pl.h[k], net, x0, x1)
            rt.via1((x0, t[0], x1, t[1]), net)
        rt.box("met2", (x0, lo, x1, hi), net)
    # top-level pins: met2 from the last channel's track down to the bottom edge
    pins = _io_pins(rt, pl, die, io, touch, st)
    # H tracks over everything that touches them
    for c in pl.h:
        for net in c.nets:
            xs = reach.get((c.name, net), [])
            if not xs:
                raise ValueError(f"{c.name}: net {net} has a track but nothing touches it")
            y0, y1 = c.tracks[net]
            rt.box("met1", (min(x[0] for x in xs), y0, max(x[1] for x in xs), y1), net)
    return rt, pins


def _across(a: float, b: float, net: str, st: "Style") -> tuple[float, float]:
    """A stub's extent across its run, centred on the pin's (a, b): the pin's own size, but at least what
    holds a via1 and at most the net's track width (a pin along a whole rail needs no wider stub)."""
    w = min(max(b - a, C.STUB_MIN), max(_width(net, st), C.STUB_MIN))
    c = (a + b) / 2
    return snap(c - w / 2), snap(c + w / 2)


def _out(p: C.PinRef) -> tuple[float, Box]:
    """Where a stub changes layer for a pin: (coordinate along the stub, pad box across) JOG beyond the pin's
    outer end, outside the block (a block may keep its own metal close behind its pin shape, so neither a
    via nor another layer's metal may land on the pin)."""
    b, h = p.box, C.TW / 2
    at = {"L": b[0] - JOG, "R": b[2] + JOG, "B": b[1] - JOG, "T": b[3] + JOG}[p.side]
    return snap(at), ((snap(at - h), b[1], snap(at + h), b[3]) if p.side in "LR" else
                      (b[0], snap(at - h), b[2], snap(at + h)))


def _vstub(rt: C.Router, p: C.PinRef, c: C.Chan, st: "Style") -> None:
    """met2 from a top/bottom pin to its H track (a met1 pin first runs out JOG on met1 to a via1)."""
    y0, y1 = c.tracks[p.net]
    x0, x1 = _across(p.box[0], p.box[2], p.net, st)
    edge = p.box[1] if p.side == "B" else p.box[3]
    if p.layer == "met1":
        at, _ = _out(p)
        h = C.TW / 2
        into = INTO if p.side == "B" else -INTO              # overlap the pin's own layer a little
        rt.box("met1", (x0, min(edge + into, at - h), x1, max(edge + into, at + h)), p.net)
        rt.via1((x0, at - h, x1, at + h), p.net)
        edge = at + h if p.side == "B" else at - h          # the met2 covers the via pad
    elif p.layer == "met2":
        edge = edge + (INTO if p.side == "B" else -INTO)
    else:
        raise ValueError(f"{p.inst}.{p.pin}: top/bottom pin on {p.layer} (met1/met2 only)")
    rt.box("met2", (x0, y0, x1, edge) if p.side == "B" else (x0, edge, x1, y1), p.net)
    rt.via1((x0, y0, x1, y1), p.net)


def _hstub(rt: C.Router, p: C.PinRef, c: C.Chan, st: "Style") -> tuple[float, float]:
    """met1 (or met4) from a left/right pin to its V track; a met2 pin first runs out JOG on met2 to a via1.
    Return the stub's y span."""
    x0, x1 = c.tracks[p.net]
    y0, y1 = _across(p.box[1], p.box[3], p.net, st)
    edge = p.box[0] if p.side == "L" else p.box[2]
    if p.layer in ("met1", "met4"):
        edge = edge + (INTO if p.side == "L" else -INTO)     # overlap the pin's own layer a little
    if p.layer == "met4":
        span = (x0, edge) if p.side == "L" else (edge, x1)
        rt.box("met4", (span[0], y0, span[1], y1), p.net)
        rt.stack4(snap((x0 + x1) / 2), snap((y0 + y1) / 2), p.net)
        return y0, y1
    if p.layer == "met2":
        at = _out(p)[0]
        h = C.TW / 2
        into = INTO if p.side == "L" else -INTO
        rt.box("met2", (min(edge + into, at - h), y0, max(edge + into, at + h), y1), p.net)
        rt.via1((at - h, y0, at + h, y1), p.net)
        edge = at + h if p.side == "L" else at - h          # the met1 covers the via pad
    elif p.layer != "met1":
        raise ValueError(f"{p.inst}.{p.pin}: left/right pin on {p.layer}")
    span = (x0, edge) if p.side == "L" else (edge, x1)
    if span[1] <= span[0]:
        raise ValueError(f"{p.inst}.{p.pin} ({p.side}) {p.box}: track {c.name} {c.tracks[p.net]} on the wrong side")
    rt.box("met1", (span[0], y0, span[1], y1), p.net)
    rt.via1((x0, y0, x1, y1), p.net)
    return y0, y1


def _io_pins(rt: C.Router, pl: Plan, die: Box, io: list[str], touch, st: "Style") -> dict:
    """Top-level pins on met2 at the left edge: each port's track in its first channel runs out to the
    edge, where a via1 lifts it onto a met2 pad (left of the trunk, C.CLEAR wide). Return {port: box}."""
    out = {}
    for net in io:
        c = pl.h[pl.io_chan[net]]
        y0, y1 = c.tracks[net]
        b = (die[0], y0, snap(die[0] + st.io_pad), y1)
        rt.box("met2", b, net)
        rt.via1(b, net)
        touch(c, net, die[0], b[2])
        out[net] = b
    return out
