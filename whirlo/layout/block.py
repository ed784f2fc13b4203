"""Netlist-driven block generator: a cell drawn from netlist/<cell>.spice and a floorplan of bands.

A plan is a list of `Band`s, bottom to top. Each band is
  bottom row : nfets, resistors, the pnp (body taps on one p-tap rail, VSS), pins facing up;
  channel    : met2 tracks, one per net used in the band (channel.py);
  top row    : pfets mirrored (gates face the channel), one nwell, n-tap rail VDD, p-tap rail VSS;
  MiM row    : the band's caps side by side over the devices (met3 bottom plate, capm, met4 top
               plate). Under a capm only li/met1/met2 are drawn, so each cap reaches the channel
               tracks below it in the gap on its right: the bottom plate by a met3 tab with a via2,
               the top plate by a met4 strap to a via3/via2 stack capm.11 clear of both caps.
Nets in several bands join on met1 spine columns left of the bands; port tracks run to the left
edge, where the pins are (met2). Every device of the netlist must appear in the plan exactly once
(a part "XM1:2" draws half the fingers and must appear twice; "XR1@4" draws 4 segments), else
ValueError. Sizes are read from the netlist, never from the plan.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.block_plan import Band, Plan, band_nets
from whirlo.layout.block_route import caps_over, check_caps_apart, route
from whirlo.layout.channel import (STUB_PITCH, TRACK_PITCH, Channel, assign_rows, pitch, stub_w,
                                   track_end)
from whirlo.layout.flows import widths
from whirlo.layout.flat import reference
from whirlo.layout.geom import Box, Drawn, bbox, outline, rect, snap, snap_up
from whirlo.layout.mim_row import CAP_HALO, TRACK_INSET, cap_row, landing_xs
from whirlo.layout.units import STUB_W, Unit
from whirlo.layout.tap import TAP_STRIP_W

INST_GAP = snap_up(R.SDM_SPACE)            # unit to unit: nsdm/psdm.1 between their implants
CH_MARGIN = snap_up(R.M2_SPACE + R.GRID)   # row's last met2 to the first track (m2.2)
SLIDE_MAX = 80                             # top-row shifts tried (cyclic constraints, channel height)
SLIDE_ROW_COST = 20.0                      # um of shift worth one um of channel height (band widths ~20x)
BAND_GAP = snap_up(R.SDM_SPACE)            # top row's p-tap implant to the next band's (psdm.1)


def dummy_room(l_um: float) -> float:
    """x room of a dummy gate beside a device: poly.4 to its diff, poly.2 + poly.4 onwards."""
    return snap_up(l_um + 2 * R.POLY_DIFF_SPACE + R.POLY_SPACE)


def _place_row(top: gdstk.Cell, entries: list, y_rail: float, flip: bool, x0: float) -> dict:
    """Place units [(unit, dummy left, dummy right)] left to right from x0 with their rail band
    at y_rail (mirrored about x when flip). Return pins [(net, x, y)], edge (top of a bottom row,
    bottom of a top row), x1 (after the last unit) and the placed units [(unit, dx, dy)]."""
    x, pins, placed = x0, [], []
    for u, left, right in entries:
        room = dummy_room(u.l)
        x = snap(x + u.halo + (room if left else 0.0))
        b = bbox(u.cell)
        dx = snap(x - b[0])
        dy = snap(y_rail + u.tap[3]) if flip else snap(y_rail - u.tap[1])
        top.add(gdstk.Reference(u.cell, (dx, dy), x_reflection=flip))
        s = -1 if flip else 1
        pins += [(n, snap(px + dx), snap(s * py + dy), i) for n, px, py, i in u.pins if n]
        placed.append((u, dx, dy))
        for side in [-1] * left + [1] * right:
            _dummy_gate(top, u, dx, dy, flip, side)
        x = snap(b[2] + dx + INST_GAP + u.halo + (room if right else 0.0))
    edge = (min(dy - bbox(u.cell)[3] for u, _, dy in placed) if flip
            else max(dy + bbox(u.cell)[3] for u, _, dy in placed))
    return {"pins": pins, "edge": snap(edge), "x1": x, "placed": placed}


def _dummy_gate(top: gdstk.Cell, u: Unit, dx: float, dy: float, flip: bool, side: int) -> None:
    """Dummy poly on field beside a placed unit's diffusion (poly.4 from it), of the unit's L."""
    if u.diff is None:
        raise ValueError("a dummy gate needs a MOS beside it")
    d = (u.diff[0], -u.diff[3], u.diff[2], -u.diff[1]) if flip else u.diff
    d = (d[0] + dx, d[1] + dy, d[2] + dx, d[3] + dy)
    x = d[2] + R.POLY_DIFF_SPACE if side > 0 else d[0] - R.POLY_DIFF_SPACE - u.l
    rect(top, "poly", (x, d[1] - R.POLY_ENDCAP, x + u.l, d[3] + R.POLY_ENDCAP))


def _units(pl: Plan, entries: list, tag: str, top: bool) -> list:
    """[(unit, dummy gate left, dummy gate right)]; "[XM1" / "XM1]" ask for the dummies."""
    return [(pl.unit(e.strip("[]"), f"{tag}{k}", top)[0], e.startswith("["), e.endswith("]"))
            for k, e in enumerate(entries)]


def _reach(units: list, flip: bool) -> float:
    """Rail band to the unit's far side towards the channel (mirrored) or below its rail."""
    us = [u for u, _, _ in units]
    if flip:
        return snap(max(bbox(u.cell)[3] - u.tap[3] for u in us))
    return snap(max(u.tap[1] - bbox(u.cell)[1] for u in us))


def _bottom(top: gdstk.Cell, units: list, y0: float) -> dict:
    """Bottom row on its tap rail, pins face up: nfets and resistors on a VSS p-tap rail with a
    tie riser right of the row, or pfets as in a top row (_rails)."""
    y_rail = snap(y0 + _reach(units, False))
    row = _place_row(top, units, y_rail, False, 0.0)
    if any(u.sub is not None for u, _, _ in units):
        return _rails(top, row, units, y_rail, False)
    xt = snap(row["x1"] + STUB_W / 2)
    x_rail0 = min(u.tap[0] + dx for u, dx, _ in row["placed"])
    rail = rect(top, "met1", (x_rail0, y_rail, xt + STUB_W / 2, y_rail + TAP_STRIP_W))
    rect(top, "met1", (xt - STUB_W / 2, y_rail, xt + STUB_W / 2, row["edge"]))
    row["pins"].append(("VSS", xt, row["edge"], 0.0))
    row["rail"] = rail
    row["x1"] = snap(xt + STUB_W / 2)
    return row


def _top(top: gdstk.Cell, units: list, y_rail: float, x0: float) -> dict:
    """Top row (mirrored) on its tap rail at y_rail, pins facing down (_rails)."""
    row = _place_row(top, units, y_rail, True, x0)
    row = _rails(top, row, units, y_rail, True)
    row["far"] = snap(max(dy - bbox(u.cell)[1] for u, _, dy in row["placed"]))
    return row


def _rails(top: gdstk.Cell, row: dict, units: list, y_rail: float, flip: bool) -> dict:
    """Rails of a placed row whose tap band lies at y_rail. pfets: one nwell, n-tap rail VDD and
    p-tap rail VSS (beyond it, away from the channel), tied by two risers right of the row (the
    n-tap rail carries the pfets' bulk net: VDD, or another supply for a row of its own);
    nfets: p-tap rail VSS. The risers run to the row's channel edge."""
    kinds = {u.sub is not None for u, _, _ in units}
    if len(kinds) > 1:
        raise ValueError("a row with pfets holds pfets only")
    wells = {u.body for u, _, _ in units}
    if kinds == {True} and len(wells) > 1:
        raise ValueError(f"a pfet row holds one nwell net, not {sorted(wells)}")
    rails = [(wells.pop() if kinds == {True} else "VSS", (y_rail, y_rail + TAP_STRIP_W))]
    if kinds == {True}:
        u, _, dy = row["placed"][0]
        rails.append(("VSS", (dy - u.sub[3], dy - u.sub[1]) if flip else (dy + u.sub[1], dy + u.sub[3])))
        wells = [_nwell(u, dx, dy, flip) for u, dx, dy in row["placed"]]
        rect(top, "nwell", (min(w[0] for w in wells), min(w[1] for w in wells),
                            max(w[2] for w in wells), max(w[3] for w in wells)))
    x_rail0 = min(u.tap[0] + dx for u, dx, _ in row["placed"])
    x = snap(row["x1"] + STUB_W / 2)
    for net, (ya, yb) in rails:
        rect(top, "met1", (x_rail0, ya, x + STUB_W / 2, yb))
        span = (row["edge"], yb) if flip else (ya, row["edge"])
        rect(top, "met1", (x - STUB_W / 2, span[0], x + STUB_W / 2, span[1]))
        row["pins"].append((net, x, row["edge"], 0.0))
        x = snap(x + STUB_PITCH)
    row["x1"] = snap(x - STUB_PITCH + STUB_W / 2)
    return row


def _nwell(u: Unit, dx: float, dy: float, flip: bool = True) -> Box:
    lay, dt = R.DRAW["nwell"]
    boxes = [p.bounding_box() for p in u.cell.polygons if (p.layer, p.datatype) == (lay, dt)]
    y0, y1 = min(b[0][1] for b in boxes), max(b[1][1] for b in boxes)
    x0, x1 = min(b[0][0] for b in boxes) + dx, max(b[1][0] for b in boxes) + dx
    return (x0, dy - y1, x1, dy - y0) if flip else (x0, dy + y0, x1, dy + y1)


def _slide(units: list, below: list, fixed: list, nets: list, anchored: set,
           ends: dict) -> tuple[float, dict]:
    """x shift of the top row (STUB_PITCH steps) that gives the lowest channel (ties: the least
    shift) with acyclic track constraints; return it and the track rows. below: the bottom row's
    stubs [(net, x, width)]; fixed: other elements [(net, x)] on the tracks (landings); anchored
    nets run to the left edge (no row sharing to their left); ends: wide tracks' ends {net: um}."""
    above = _pins_x(_top(gdstk.Cell("probe"), units, 0.0, 0.0)["pins"]) if units else []
    best = None
    for k in range(SLIDE_MAX if units else 1):
        dx = snap(k * STUB_PITCH)
        shifted = [(n, x + dx, w) for n, x, w in above]
        rows = assign_rows(below, shifted, _spans(below + shifted + fixed, nets, anchored), ends)
        if rows is not None:
            cost = (max(rows.values(), default=0) + 1) * TRACK_PITCH * SLIDE_ROW_COST + dx
            if best is None or cost < best[0]:
                best = (cost, dx, rows)
    if best is None:
        raise ValueError(f"no top-row shift up to {SLIDE_MAX} steps gives acyclic track constraints")
    return best[1], best[2]


def _spans(elems: list, nets: list, anchored: set) -> dict:
    """x span of each net's track: its elements, from -inf for anchored nets."""
    out = {}
    for n in nets:
        xs = [e[1] for e in elems if e[0] == n]
        out[n] = (float("-inf") if n in anchored or not xs else min(xs), max(xs, default=0.0))
    return out


def _pins_x(pins: list) -> list:
    """Stub elements [(net, x, width)] of pins [(net, x, y, current)]."""
    return [(n, x, stub_w(i)) for n, x, _, i in pins]


def _band(top: gdstk.Cell, pl: Plan, band: Band, tag: str, y0: float, extra: list,
          anchored: set, widths: dict) -> tuple[Channel, float, float, list]:
    """Draw one band from y0 (extra: nets given a track without any stub; anchored: nets whose
    tracks run to the left edge; widths: track widths of wide nets); return its channel, its top
    y, its right x and its caps to draw over the whole block ([] unless band.caps_over)."""
    ub, ut = _units(pl, band.bottom, f"{tag}b", False), _units(pl, band.top, f"{tag}t", True)
    caps = [(c, pl.devs[c]) for c in band.caps]
    for c, d in caps:
        if d.kind != "mim":
            raise ValueError(f"{c} is not a MiM")
        pl.drawn[c] = pl.drawn.get(c, 0) + 1
    spec = [(c, d.w, d.l, d.nodes[0], d.nodes[1]) for c, d in caps]
    bot = _bottom(top, ub, y0) if ub else {"pins": [], "edge": y0, "x1": 0.0}
    above = [p[0] for p in _top(gdstk.Cell("probe"), ut, 0.0, 0.0)["pins"]] if ut else []
    lands = landing_xs(spec, band.cap_x)
    nets = list(dict.fromkeys([p[0] for p in bot["pins"]] + above + [n for n, _ in lands] + extra))
    ends = {n: track_end(w) for n, w in widths.items()}
    dx, rows = _slide(ut, _pins_x(bot["pins"]), lands, nets, anchored | set(extra), ends)
    # a band of caps only: its tracks start inside the caps' reach (their plates land on them)
    y_ch = snap(y0 + CAP_HALO + TRACK_INSET) if caps and not ub and not ut else snap(bot["edge"] + CH_MARGIN)
    ch = Channel(y_ch, rows, widths={n: w for n, w in widths.items() if n in rows})
    ch.stubs = [(n, x, y, True, i) for n, x, y, i in bot["pins"]]
    x_end, y_end = bot["x1"], ch.y1
    if ut:
        trow = _top(top, ut, snap(ch.y1 + CH_MARGIN + _reach(ut, True)), dx)
        ch.stubs += [(n, x, y, False, i) for n, x, y, i in trow["pins"]]
        x_end, y_end = max(x_end, trow["x1"]), trow["far"]
    _check_stubs(ch.stubs)
    later = []
    if caps and band.caps_over:
        later = [(spec, band.cap_x, ch, lands)]
    elif caps:
        if (ub or ut) and band.cap_x < x_end + CAP_HALO - 1e-6:
            raise ValueError(f"band {tag}: caps from x {band.cap_x} lie over its rows (to x {x_end:.2f}); "
                             f"cap_x must be at least {snap_up(x_end + CAP_HALO)} (capm.10)")
        ch.landings, xc, yc = cap_row(top, spec, band.cap_x, ch.y, (y0 + y_end) / 2, snap(y0 + CAP_HALO))
        if sorted(ch.landings) != sorted(lands):
            raise ValueError("cap landings differ from the ones the channel was packed for")
        x_end, y_end = max(x_end, xc), max(y_end, yc + CAP_HALO)
    return ch, snap(y_end), x_end, later


def _check_stubs(stubs: list) -> None:
    """Stubs from one side must keep their pitch from each other (units guarantee it)."""
    for side in (True, False):
        s = sorted((x, n, stub_w(i)) for n, x, _, b, i in stubs if b == side)
        for (xa, na, wa), (xb, nb, wb) in zip(s, s[1:]):
            if xb - xa < pitch(wa, wb) - 1e-6 and (na != nb or xb > xa):
                raise ValueError(f"stubs of {na} and {nb} {xb - xa:.3f} um apart")


def block(cell: str, plan: list, name: str | None = None, faults: dict | None = None,
          currents: dict | None = None, finger_max: dict | None = None) -> Drawn:
    """Draw `cell` (netlist/<cell>.spice) to `plan` (list of Band). faults: {instance: {"w": finger
    W um | "l": resistor L um | "drop": "DGS" terminals left unrouted}}, planted LVS faults.
    currents: {MOS instance: A}, the larger of its DC and RMS drain current; its nets become wide
    (met1/met2 and via1 counts sized by whirlo/layout/em.py, from unit risers to the pins).
    finger_max: {MOS instance: um}, a wider finger limit than FINGER_W_MAX (block_plan.py), for MOS
    capacitors whose row height matters less than the contact strips' share of their area.
    Returns the cell (named `name`), its pins and the reference netlist (the netlist file)."""
    pl = Plan(cell, faults or {}, currents, finger_max)
    name = name or cell
    top = gdstk.Cell(name)
    chans, later, y, x_end = [], [], 0.0, 0.0
    used = {n for d in pl.devs.values() for n in d.nodes}
    idle = [p for p in pl.ports if p not in used]     # ports the netlist leaves unconnected
    per_band = [band_nets(pl, b) for b in plan]
    anchored = set(pl.ports) | {n for n in set().union(*per_band)
                                if sum(n in b for b in per_band) > 1}
    where = {n: [k for k, b in enumerate(per_band) if n in b] for n in set().union(*per_band)}
    sizes = widths(pl, plan, where)
    for i, band in enumerate(plan):
        ch, y_top, xb, lt = _band(top, pl, band, f"{name}_{i}", y, [] if i else idle, anchored, sizes[0][i])
        chans.append(ch)
        later += lt
        y, x_end = snap(y_top + BAND_GAP), max(x_end, xb)
    caps_over(top, later, snap(y - BAND_GAP))
    pl.check_complete()
    top.flatten()
    top.remove(*top.labels)
    top.remove(*[p for p in top.polygons if p.datatype == R.PIN["met1"][1]])
    check_caps_apart(top)
    pins = route(top, chans, pl.ports, anchored, where, sizes)
    outline(top)
    return Drawn(top, pins, reference(cell))
