"""Routable device units of the block generator: one kit device (or a part of one) with every
terminal brought to its top edge on met1, so that a channel above it reaches each terminal by a
straight vertical met1 stub (gdstk, um; drawn for a bottom row, mirrored for a top row).

A MOS unit is the mos.py primitive plus two risers: the drain plate (met2) runs right past every
met1 shape to a via1 and a met1 riser; a source that is not the body leaves its bus on the left by a
met1 riser; a source equal to the body is tied to the tap. The gate leaves from its bar centre.
A resistor unit is a serpentine of equal res_xhigh_po segments side by side under one implant
(heads joined in met1, an even count so both ends are top heads) over its own p-tap strip.
The pnp unit brings its emitter up in met2 over its rings; base and collector rings go to the rail.
Only li, met1 and met2 are used, so a unit may sit under a MiM.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.em import cuts_needed, wire_w
from whirlo.layout.flat import Dev
from whirlo.layout.geom import Box, bbox, cut_count, cuts, grow, rect, snap, snap_up
from whirlo.layout.mos import BUS_W, MosParams, nmos, pfet_01v8
from whirlo.layout.pnp import pnp_05v5_w3p40l3p40
from whirlo.layout.tap import TAP_STRIP_W, tap_strip

STUB_W = snap_up(R.VIA1 + 2 * R.M1_ENC_VIA1_1DIR)        # met1 stub/riser: encloses via1 (via.5a)
VIA_PAD_H = snap_up(R.VIA1 + 2 * R.M1_ENC_VIA1)           # riser end around its via1 (via.4a)
M2_PAD_H = snap_up(R.VIA1 + 2 * R.M2_ENC_VIA1)            # met2 run around a via1 (m2.4)
M2_PAD_END = snap_up(R.VIA1 / 2 + R.M2_ENC_VIA1_1DIR)     # met2 end beyond a via1 centre (m2.5)
RISER_CLEAR = snap_up(R.M1_SPACE + STUB_W / 2)            # riser centre to the nearest other met1
# two resistor units side by side keep urpm.2 between their urpm (beyond the row's implant gap)
RES_HALO = snap_up(max(R.URPM_SPACE - snap_up(R.SDM_SPACE), 0.0) / 2)
PIN_LAYER = 16                                            # datatype of pin shapes (not copied)


@dataclass
class Unit:
    """A drawn unit: its cell, stub pins [(net, x, y, current A)] on its top edge, the rail band `tap`
    (x0, y0, x1, y1) it aligns on, the pfet p-tap band `sub`, the diffusion and L (dummies)."""
    cell: gdstk.Cell
    pins: list
    tap: Box
    sub: Box | None = None
    diff: Box | None = None
    l: float = 0.0
    halo: float = 0.0             # extra x room on both sides beyond the row's unit gap
    body: str = ""                # a pfet's n-tap (nwell) net


def _copy(src: gdstk.Cell, dst: gdstk.Cell) -> None:
    """Copy the drawing shapes of a primitive (not its pin shapes or labels)."""
    for p in src.polygons:
        if p.datatype != PIN_LAYER:
            dst.add(p.copy())


def _met1_boxes(cell: gdstk.Cell) -> list[Box]:
    lay, dt = R.DRAW["met1"]
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == (lay, dt):
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((x0, y0, x1, y1))
    return out


def _via1(cell: gdstk.Cell, x: float, y: float) -> None:
    rect(cell, "via", grow((x, y, x, y), R.VIA1 / 2))


def mos_unit(name: str, dev: Dev, count: int, nets: dict, body: str, fw: float | None = None,
             i_a: float = 0.0) -> Unit:
    """A MOS part of `count` fingers of dev (finger width fw, default dev.w). nets: D G S;
    body: the rail net (VSS for nfets, the nwell's net for pfets); the netlist's bulk must equal it.
    i_a: DC (or RMS) current of the part through D and S (A); beyond one via1 and a minimum
    riser (whirlo/layout/em.py) the drain and source leave on wide risers with via arrays, the S bus
    is widened, and a source on the body net gets a riser of its own instead of the tie to the tap
    (the tap rail then carries no device current). Pins [(net, x, y, current A)], the current
    signed as flowing into the net (a pfet's drain and an nfet's source deliver)."""
    if dev.nodes[3] != body:
        raise ValueError(f"{dev.name}: bulk {dev.nodes[3]} is not the row rail {body}")
    ws, wide = wire_w(i_a, STUB_W), cuts_needed(i_a) > 1
    sd = i_a if dev.kind == "pfet" else -i_a
    p = MosParams(fw or dev.w, dev.l, count)
    bus_w = wire_w(i_a, BUS_W)
    prim = pfet_01v8(p.w_um, p.l_um, p.nf, name="probe", bus_w=bus_w) if dev.kind == "pfet" else \
        nmos(p, lvt=dev.kind == "nfet_lvt", name="probe", bus_w=bus_w)
    cell = gdstk.Cell(name)
    _copy(prim.cell, cell)
    pin = {k: v.box for k, v in prim.pins.items()}
    g, d, s, b = pin["G"], pin["D"], pin["S"], pin["B"]
    taps = [b] + ([pin["VSUB"]] if "VSUB" in pin else [])
    gx = snap((g[0] + g[2]) / 2)
    m1 = [x for x in _met1_boxes(prim.cell) if x not in taps] + [(gx - STUB_W / 2, g[1], gx + STUB_W / 2, g[3])]
    top = bbox(prim.cell)[3]
    pins = [(nets["G"], gx, g[1], 0.0)]
    # drain: plate run right past all met1, via1, riser to the top edge
    if wide:
        xr = snap(max(x[2] for x in m1) + R.M1_SPACE + ws / 2)
        _wide_drain(cell, dev.name, d, xr, ws, top, i_a)
    else:
        xr = snap(max(x[2] for x in m1) + RISER_CLEAR)
        yd = snap((d[1] + d[3]) / 2)
        rect(cell, "met2", (d[2] - R.GRID, yd - M2_PAD_H / 2, xr + M2_PAD_END, yd + M2_PAD_H / 2))
        _via1(cell, xr, yd)
        rect(cell, "met1", (xr - STUB_W / 2, yd - VIA_PAD_H / 2, xr + STUB_W / 2, top))
    pins.append((nets["D"], xr, top, sd))
    if nets["S"] == body and not wide:       # source on the tap: fill the m1.2 gap
        rect(cell, "met1", (s[0], b[3] - R.GRID, s[2], s[1] + R.GRID))
    else:                                    # source: bus run left past all met1, riser
        xl = snap(min(x[0] for x in m1) - (R.M1_SPACE + ws / 2 if wide else RISER_CLEAR))
        rect(cell, "met1", (xl - ws / 2, s[1], s[0] + R.GRID, s[3]))
        rect(cell, "met1", (xl - ws / 2, s[1], xl + ws / 2, top))
        pins.append((nets["S"], xl, top, -sd))
    diff = _layer_box(prim.cell, "diff")
    return Unit(cell, pins, b, pin.get("VSUB"), diff, dev.l, body=body if dev.kind == "pfet" else "")


def _wide_drain(cell: gdstk.Cell, dev: str, d: Box, xr: float, ws: float, top: float, i_a: float) -> None:
    """Drain of a wide part: the met2 plate (as tall as the S/D strips) run right under a riser
    ws wide at xr, joined by a via1 array over the plate's height; ValueError if the plate is
    narrower than the line the current needs or the array holds too few cuts."""
    if d[3] - d[1] < ws - 1e-6:
        raise ValueError(f"{dev}: drain plate {d[3] - d[1]:.2f} um tall, {i_a * 1e3:.2f} mA needs {ws} um")
    via = (xr - ws / 2, d[1], xr + ws / 2, d[3])
    rect(cell, "met2", (d[2] - R.GRID, d[1], via[2], d[3]))
    rect(cell, "met1", (via[0], d[1], via[2], top))
    via_array(cell, via, i_a, dev)


def via_array(cell: gdstk.Cell, box: Box, i_a: float, what: str) -> int:
    """via1 cuts filling `box` (met1 and met2 both cover it; enclosure via.5a / m2.5 on every side);
    ValueError if fewer than em.cuts_needed(i_a). Returns the cut count."""
    enc = max(R.M1_ENC_VIA1_1DIR, R.M2_ENC_VIA1_1DIR)
    n = (cut_count(box[2] - box[0] - 2 * enc, R.VIA1, R.VIA1_SPACE)
         * cut_count(box[3] - box[1] - 2 * enc, R.VIA1, R.VIA1_SPACE))
    if n < cuts_needed(abs(i_a)):
        raise ValueError(f"{what}: {n} via1 cuts fit, {abs(i_a) * 1e3:.2f} mA needs {cuts_needed(abs(i_a))}")
    cuts(cell, "via", box, R.VIA1, R.VIA1_SPACE, enc, enc)
    return n


def _layer_box(cell: gdstk.Cell, layer: str) -> Box:
    lay, dt = R.DRAW[layer]
    pts = [q for p in cell.polygons if (p.layer, p.datatype) == (lay, dt) for q in p.points]
    return (min(q[0] for q in pts), min(q[1] for q in pts), max(q[0] for q in pts), max(q[1] for q in pts))


def res_unit(name: str, devs: list, segments: int, rail: str, l_total: float | None = None) -> Unit:
    """Resistors `devs` (one, or a series chain r1 -> next r0 of one width) drawn as `segments`
    (even) equal res_xhigh_po segments side by side at the resistor spacing, under one urpm / psdm
    / npc, heads joined in met1 (bottom 0-1, top 1-2, ...), over a p-tap strip (the row rail).
    l_total overrides the total length (planted faults). Pins: both chain ends, on top heads."""
    w = devs[0].w
    for a, b in zip(devs, devs[1:]):
        if a.nodes[1] != b.nodes[0] or b.w != w:
            raise ValueError(f"{a.name} -> {b.name}: not a series chain of one width")
    for d in devs:
        if d.nodes[2] != rail:
            raise ValueError(f"{d.name}: body {d.nodes[2]} is not the row rail {rail}")
    total = l_total or sum(d.l for d in devs)
    seg = snap(total / segments)
    if segments < 2 or segments % 2 or abs(seg * segments - total) > 1e-6:
        raise ValueError(f"{devs[0].name}: L={total} does not split into an even {segments} segments")
    pitch = snap_up(max(w + R.RES_RES_SPACE, R.RES_LICON_W + R.RES_LICON_SPACE))
    cell = gdstk.Cell(name)
    ov, heads = R.RES_HEAD_ENC_LICON, []
    for i in range(segments):
        x = snap(i * pitch)
        bot = _res_head(cell, x, w, ov - R.RES_HEAD_L, ov)
        top = _res_head(cell, x, w, seg - ov, seg - ov + R.RES_HEAD_L)
        rect(cell, "poly", (x, ov, x + w, seg - ov))
        rect(cell, "poly_res", (x, 0.0, x + w, seg))
        heads.append((bot, top))
    for i in range(segments - 1):                 # bottom heads 0-1, 2-3 ...; top heads 1-2, 3-4 ...
        a, b = heads[i][i % 2], heads[i + 1][i % 2]
        rect(cell, "met1", (a[0], a[1], b[2], a[3]))
    poly = (0.0, ov - R.RES_HEAD_L, snap((segments - 1) * pitch + w), seg - ov + R.RES_HEAD_L)
    rect(cell, "npc", grow(poly, R.NPC_ENC_RES))
    psdm = rect(cell, "psdm", grow(poly, R.PSDM_ENC_RES))
    rect(cell, "urpm", grow(poly, max(R.URPM_ENC_POLY, (R.URPM_MIN_W - (poly[2] - poly[0])) / 2),
                             R.URPM_ENC_POLY))
    # body p-tap below, poly.9 from the heads; its implant joined to the resistors' (psdm.1)
    y1 = snap(poly[1] - R.RES_DIFF_SPACE)
    tap = (poly[0], y1 - TAP_STRIP_W, poly[2], y1)
    timp = tap_strip(cell, tap, "p")
    rect(cell, "psdm", (timp[0], timp[3] - R.GRID, timp[2], psdm[1] + R.GRID))
    t0, t1 = heads[0][1], heads[-1][1]
    pins = [(devs[0].nodes[0], snap((t0[0] + t0[2]) / 2), t0[1], 0.0),
            (devs[-1].nodes[1], snap((t1[0] + t1[2]) / 2), t1[1], 0.0)]
    return Unit(cell, pins, tap, halo=RES_HALO)


def _res_head(cell: gdstk.Cell, x: float, w: float, y0: float, y1: float) -> Box:
    """Contact head of a resistor segment (poly x..x+w, y0..y1): slots, li, mcon; met1 box."""
    rect(cell, "poly", (x, y0, x + w, y1))
    e = R.RES_HEAD_ENC_LICON
    n = cut_count(w - 2 * e, R.RES_LICON_W, R.RES_LICON_SPACE)
    p = R.RES_LICON_W + R.RES_LICON_SPACE
    x0 = snap(x + w / 2 - ((n - 1) * p + R.RES_LICON_W) / 2)
    for i in range(n):
        rect(cell, "licon1", (x0 + i * p, y0 + e, x0 + i * p + R.RES_LICON_W, y1 - e))
    li = rect(cell, "li1", (x, y0, x + w, y1))
    cuts(cell, "mcon", li, R.MCON, R.MCON_SPACE, R.M1_ENC_MCON_1DIR, R.M1_ENC_MCON_1DIR)
    return rect(cell, "met1", li)


def pnp_unit(name: str, dev: Dev, rail: str) -> Unit:
    """The 3.4 um vertical pnp; base and collector must both be the rail net. Pin: emitter."""
    c, b, e = dev.nodes
    if c != rail or b != rail or dev.count != 1:
        raise ValueError(f"{dev.name}: drawn only with base = collector = {rail}, m = 1")
    prim = pnp_05v5_w3p40l3p40(name="probe")
    pin = {k: v.box for k, v in prim.pins.items()}
    cell = gdstk.Cell(name)
    _copy(prim.cell, cell)
    base, coll, em = pin["B"], pin["C"], pin["E"]
    rect(cell, "met1", (base[0], coll[3] - R.GRID, base[0] + STUB_W, base[1] + R.GRID))   # B to C
    top = bbox(prim.cell)[3]
    xe, ye = snap((em[0] + em[2]) / 2), snap((em[1] + em[3]) / 2)
    y_pin = snap(top + R.M1_SPACE + VIA_PAD_H / 2)
    _via1(cell, xe, ye)
    _via1(cell, xe, y_pin)
    rect(cell, "met2", (xe - M2_PAD_H / 2, ye - M2_PAD_END, xe + M2_PAD_H / 2, y_pin + M2_PAD_END))
    rect(cell, "met1", (xe - STUB_W / 2, y_pin - VIA_PAD_H / 2, xe + STUB_W / 2, y_pin + VIA_PAD_H / 2))
    return Unit(cell, [(e, xe, y_pin - VIA_PAD_H / 2, 0.0)], coll)
