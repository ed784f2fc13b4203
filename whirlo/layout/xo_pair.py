"""xo_pair: the core amplifier NMOS (XMN) and its PMOS current source (XMP) inside guard rings.

Sizes (W, L, nf) are read from the XMN / XMP lines of netlist/xo_core.spice at call time, so the
layout follows the core's sizing without retyping numbers.

Guard rings: a continuous p+ tap ring (VSS) round the NMOS and a separate continuous n+ tap ring
(VDD, inside the PMOS nwell) round the PMOS. Why two rings and not one round both: the NMOS sits in
the substrate and the PMOS in its own nwell, so each needs a ring of its own tap type to do its
job — the p+ ring holds the substrate under the amplifier at VSS and collects the carriers the
logic and the boost inject into the substrate before they reach XIN's high-impedance gate, and the
n+ ring ties the whole nwell edge to VDD (low well resistance, collects holes), which together is
the classic double guard against latch-up (LU.2) between the large NMOS and the PMOS. A
single ring round both would be one tap type only and leave the other well tied at one strip.

Layout (um): NMOS fingers in `rows` stacked rows (chosen to make the cell most compact); each row's
S bus (met1) joins the p+ ring on both sides, gates join left of the diffusion where met2 (XIN)
collects them and leaves through the left edge. The PMOS sits above in its n+ ring, its S bus
joined to the ring, its gate bar on met2 (VBP) up through the top edge. One met2 bar joins every
drain plate (XOUT) and leaves through the right edge between the rings.
Pins: XIN (met2, left edge), XOUT (met2, right edge), VBP (met2, top edge), VDD (met1, n+ ring,
top edge), VSS (met1, p+ ring, bottom edge).
"""
from __future__ import annotations

from pathlib import Path
from typing import NamedTuple

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, bbox, fmt, grow, label, outline, rect, snap, subckt
from whirlo.layout.logic import M1_PAD_W, M2_END, M2_W, centre_y, m1_via
# _core is the primitive's diffusion/gates/S bus/D plate without its body tap: here the guard
# ring is the body tap.
from whirlo.layout.mos import MosParams, _core
from whirlo.layout.netparse import Device, mos_devices, netlist_path
from whirlo.layout.tap import TAP_STRIP_W, draw_ring

CELL = "xo_pair"
PORTS = ["XIN", "XOUT", "VBP", "VDD", "VSS"]
SOURCE = "xo_core"                # the netlist whose XMN / XMP lines are drawn
ROW_GAP = R.POLY_SPACE            # between stacked rows' outlines (poly.2; met1 m1.2 is smaller)
# Clear space from the device outline (which includes implants) to the ring: li.3 is the largest
# of the spacings met there (m1.2, poly.5, difftap.3 less the implant enclosure).
RING_MARGIN = max(R.LI_SPACE, R.M1_SPACE, R.DIFF_SPACE - R.SDM_ENC_DIFF)
# Between the two rings: their implants (nsd/psd.5a) keep nsdm/psdm.1 apart; this also keeps the
# nwell (difftap.10 beyond the n+ ring) further than difftap.11 from the p+ ring.
RING_GAP = R.SDM_SPACE + 2 * R.SDM_ENC_DIFF
PIN_LEN = 1.0                     # length of the met2 pin shape at the cell edge (um)
MAX_ROWS = 8                      # candidate NMOS row counts tried for the most compact cell
MAX_ASPECT = 2.0                  # longest / shortest side: a squat cell routes to its neighbours


class Block(NamedTuple):
    """A device block drawn into a cell: S buses, D plates, gate pad centres (um), outline."""
    s_bus: list
    d_plate: list
    g_pads: list
    outline: Box


def _shift(box: Box, dx: float, dy: float) -> Box:
    """Box moved by (dx, dy) um."""
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


def _block(cell: gdstk.Cell, p: MosParams, implant: str, rows: int, x0: float, y0: float) -> Block:
    """`rows` identical rows of p stacked from y0 (diffusion left edge at x0), each with a gate pad
    (met1 + via1) left of its gate bar, joined to the bar in met1."""
    s_bus, d_plate, pads, y = [], [], [], y0
    for _ in range(rows):
        row = gdstk.Cell("row")
        b = _core(row, p, implant)
        rb = bbox(row)
        oy = snap(y - rb[1])
        for poly in row.polygons:
            cell.add(poly.translate(x0, oy))
        g = _shift(b["G"], x0, oy)
        xg = snap(b["S"][0] + x0 - R.M1_SPACE - M1_PAD_W / 2)
        yc = centre_y(g)
        rect(cell, "met1", (xg, g[1], g[2], g[3]))
        m1_via(cell, xg, yc, mcon=False)
        s_bus.append(_shift(b["S"], x0, oy))
        d_plate.append(_shift(b["D"], x0, oy))
        pads.append((xg, yc))
        y = snap(oy + rb[3] + ROW_GAP)
    left = min(px for px, _ in pads) - M1_PAD_W / 2
    right = max(bx[2] for bx in s_bus) + R.SDM_ENC_DIFF
    return Block(s_bus, d_plate, pads, (left, y0, right, y - ROW_GAP))


def _ring(cell: gdstk.Cell, blk: Block, kind: str) -> tuple[Box, Box]:
    """Ring of tap `kind` round the block, S buses joined to it; return (inner, outer) boxes."""
    inner = tuple(snap(v) for v in grow(blk.outline, RING_MARGIN))
    outer = draw_ring(cell, inner, kind, TAP_STRIP_W)
    # Inside the ring one implant (the devices' own) fills up to the ring's implant: they abut.
    rect(cell, "nsdm" if kind == "p" else "psdm", grow(inner, -R.SDM_ENC_DIFF))
    for s in blk.s_bus:
        rect(cell, "met1", (inner[0], s[1], inner[2], s[3]))
    return inner, outer


def _params(dev: Device, rows: int) -> MosParams:
    """Per-row finger parameters of a device split over `rows` rows."""
    if dev.nf % rows:
        raise ValueError(f"{dev.name}: nf {dev.nf} not divisible into {rows} rows")
    return MosParams(dev.finger_w_um, dev.l_um, dev.nf // rows)


def _vstrip(cell: gdstk.Cell, x: float, ys: list[float]) -> Box:
    """Vertical met2 strip at x covering via pads centred at ys (um)."""
    return rect(cell, "met2", (x - M2_W / 2, min(ys) - M2_END, x + M2_W / 2, max(ys) + M2_END))


def draw(mn: Device, mp: Device, rows: int) -> Drawn:
    """Draw the pair with the NMOS in `rows` rows (see the module docstring)."""
    cell = gdstk.Cell(CELL)
    pn, pp = _params(mn, rows), _params(mp, 1)
    nb = _block(cell, pn, "nsdm", rows, 0.0, 0.0)
    n_in, n_out = _ring(cell, nb, "p")
    probe = _block(gdstk.Cell("probe"), pp, "psdm", 1, 0.0, 0.0).outline
    dx = snap((n_in[0] + n_in[2] - probe[0] - probe[2]) / 2)
    pb = _block(cell, pp, "psdm", 1, dx, snap(n_out[3] + RING_GAP + TAP_STRIP_W + RING_MARGIN))
    p_in, p_out = _ring(cell, pb, "n")
    rect(cell, "nwell", grow(p_out, R.NWELL_ENC_NTAP))
    edge = bbox(cell)
    # XIN: gate pads of every NMOS row on one met2 strip, out through the left edge.
    xin = _vstrip(cell, nb.g_pads[0][0], [y for _, y in nb.g_pads])
    yx = nb.g_pads[0][1]
    xin_pin = rect(cell, "met2", (edge[0], yx - M2_W / 2, xin[2], yx + M2_W / 2))
    # VBP: the PMOS gate pad up through the top edge.
    xv, yv = pb.g_pads[0]
    vbp = rect(cell, "met2", (xv - M2_W / 2, yv - M2_END, xv + M2_W / 2, edge[3]))
    # XOUT: one bar over the overlap of all drain plates, out through the right edge between rings.
    plates = nb.d_plate + pb.d_plate
    bx0, bx1 = max(d[0] for d in plates), min(d[2] for d in plates)
    if bx1 - bx0 < M2_W:
        raise ValueError("NMOS and PMOS drain plates do not overlap in x: cannot join XOUT")
    rect(cell, "met2", (bx0, min(d[1] for d in plates), bx1, max(d[3] for d in plates)))
    ym = snap((n_out[3] + p_out[1]) / 2)
    xout_pin = rect(cell, "met2", (bx0, ym - M2_W / 2, edge[2], ym + M2_W / 2))
    pins = {"XIN": label(cell, "XIN", "met2", _end(xin_pin, "left")),
            "XOUT": label(cell, "XOUT", "met2", _end(xout_pin, "right")),
            "VBP": label(cell, "VBP", "met2", _end(vbp, "top")),
            "VDD": label(cell, "VDD", "met1", ring_side(p_out, "top")),
            "VSS": label(cell, "VSS", "met1", ring_side(n_out, "bottom"))}
    outline(cell)
    return Drawn(cell, pins, reference(mn, mp))


def _end(box: Box, side: str) -> Box:
    """The PIN_LEN long end of a strip at the cell edge on `side`."""
    x0, y0, x1, y1 = box
    return {"left": (x0, y0, x0 + PIN_LEN, y1), "right": (x1 - PIN_LEN, y0, x1, y1),
            "top": (x0, y1 - PIN_LEN, x1, y1)}[side]


def ring_side(outer: Box, side: str) -> Box:
    """The top or bottom strip of a ring with outer box `outer`."""
    x0, y0, x1, y1 = outer
    return (x0, y1 - TAP_STRIP_W, x1, y1) if side == "top" else (x0, y0, x1, y0 + TAP_STRIP_W)


def reference(mn: Device, mp: Device) -> str:
    """Reference subcircuit: the two device lines as parsed, nodes checked against the ports."""
    lines = []
    for d in (mn, mp):
        if not set(d.nodes) <= set(PORTS):
            raise ValueError(f"{d.name} nodes {d.nodes} are not all xo_pair ports {PORTS}")
        lines.append(f"{d.name} {' '.join(d.nodes)} {d.model} W={fmt(d.w_um)} L={fmt(d.l_um)} nf={d.nf}")
    return subckt(CELL, PORTS, lines)


def area(d: Drawn) -> float:
    """Bounding-box area of a drawn cell (um^2)."""
    x0, y0, x1, y1 = bbox(d.cell)
    return (x1 - x0) * (y1 - y0)


def aspect(d: Drawn) -> float:
    """Longest over shortest side of the bounding box."""
    x0, y0, x1, y1 = bbox(d.cell)
    return max(x1 - x0, y1 - y0) / min(x1 - x0, y1 - y0)


def xo_pair(netlist: Path | None = None, rows: int | None = None) -> Drawn:
    """Core pair cell from the XMN / XMP lines of `netlist` (default netlist/xo_core.spice).

    rows: NMOS rows (default: of the divisors of XMN's nf up to MAX_ROWS, the one giving the
    smallest cell no more than MAX_ASPECT times longer than wide).
    """
    devs = mos_devices(SOURCE, netlist or netlist_path(SOURCE))
    mn, mp = devs["XMN"], devs["XMP"]
    if rows is not None:
        return draw(mn, mp, rows)
    options = [draw(mn, mp, r) for r in range(1, MAX_ROWS + 1) if mn.nf % r == 0]
    squat = [d for d in options if aspect(d) <= MAX_ASPECT] or options
    return min(squat, key=area)


