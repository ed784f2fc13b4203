"""xo_core: the Pierce amplifier cell of netlist/xo_core.spice, drawn as the xo_pair cell (XMN, XMP in
their guard rings) plus the DC-bias path: the switch XSB and the 1 Mohm chain XRB1..XRB4.

Layout (um): xo_pair at its own origin; the four res_xhigh_po_0p35 (L from the netlist) stand upright
right of it, joined head to head in a serpentine (met2 bridges: R1-R2 top, R2-R3 bottom, R3-R4 top); the
switch sits left of the pair's lower edge. Nets: XIN on a met2 strip left of the pair (pair gate pin,
switch drain) up to the top edge; XOUT from the pair's drain pin right across the resistor bodies on met2
to a met2 strip right of R4 (R4's bottom head) up to the top edge; nb0 from the switch source under the
pair to R1's bottom head. The resistors' p-taps and the switch body join the pair's p+ ring by a met1 bar
below the resistors. Pins: XIN XOUT VBP VDD on the top edge (met2, VDD met1), VSS on the bottom (met1),
EN on the left edge (met2).
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, bbox, label, rect, snap, subckt
from whirlo.layout.logic import M2_W
from whirlo.layout.mos import nfet_01v8
from whirlo.layout.netparse import mos_devices, netlist_path
from whirlo.layout.res_xhigh import res_xhigh_po
from whirlo.layout.xo_pair import xo_pair

CELL = "xo_core"
PORTS = ["XIN", "XOUT", "VBP", "EN", "VDD", "VSS"]
RES_W = 0.35                    # res_xhigh_po_0p35: the netlist's kit width
RES_GAP = 1.0                   # between resistor cells (taps, implants) and to the pair
STRIP_GAP = 1.0                 # met2 XIN / XOUT strips from the devices beside them
PIN_LEN = 1.0                   # pin shape length at the cell edge
BAR_W = 0.41                    # met1 VSS bar below the resistors (one tap-strip width)
VIA_PAD = snap(R.VIA1 + 2 * R.M1_ENC_VIA1_1DIR)   # met1/met2 pad round one via1 (via.5a, m2.5)
STUB_OUT = 0.4                  # switch source via this far left of the source bus
RISER_W = 1.0                   # VDD riser width (under m1.3b's 3 um)


def _resistors(netlist) -> list[tuple[str, float]]:
    """(name, L um) of XRB1..XRB4 from the xo_core netlist (res lines, ordered)."""
    out = []
    for line in netlist.read_text().splitlines():
        w = line.split()
        if w and w[0].startswith("XRB") and "res_xhigh_po_0p35" in line:
            length = next(float(t.split("=")[1]) for t in w if t.upper().startswith("L="))
            out.append((w[0], length))
    if len(out) != 4:
        raise ValueError(f"xo_core netlist: expected XRB1..XRB4, found {[n for n, _ in out]}")
    return sorted(out)


def _place(cell: gdstk.Cell, d: Drawn, dx: float, dy: float) -> dict:
    """Reference `d` at (dx, dy); return its pin boxes moved."""
    cell.add(gdstk.Reference(d.cell, (dx, dy)))
    return {n: (snap(p.box[0] + dx), snap(p.box[1] + dy), snap(p.box[2] + dx), snap(p.box[3] + dy))
            for n, p in d.pins.items()}


def _via(cell: gdstk.Cell, x: float, y: float) -> None:
    """via1 centred at (x, y) with met1 and met2 pads."""
    h = VIA_PAD / 2
    rect(cell, "met1", (x - h, y - h, x + h, y + h))
    rect(cell, "met2", (x - h, y - h, x + h, y + h))
    rect(cell, "via", (x - R.VIA1 / 2, y - R.VIA1 / 2, x + R.VIA1 / 2, y + R.VIA1 / 2))


def _cy(b: Box) -> float:
    return snap((b[1] + b[3]) / 2)


def _cx(b: Box) -> float:
    return snap((b[0] + b[2]) / 2)


def xo_core() -> Drawn:
    """The xo_core cell (see the module docstring); sizes from netlist/xo_core.spice."""
    path = netlist_path(CELL)
    sb = mos_devices(CELL, path)["XSB"]
    res = _resistors(path)
    cell = gdstk.Cell(CELL)
    pair = xo_pair()
    pp = _place(cell, pair, 0.0, 0.0)
    px0, py0, px1, py1 = bbox(pair.cell)
    # resistors right of the pair, bottom heads just below the pair's bottom ring
    rcells = [res_xhigh_po(RES_W, length) for _, length in res]
    rb = bbox(rcells[0].cell)
    pitch = snap(rb[2] - rb[0] + RES_GAP)
    heads = []
    for i, rc in enumerate(rcells):
        heads.append(_place(cell, rc, snap(px1 + RES_GAP - rb[0] + i * pitch), snap(py0 - rb[1])))
    # switch left of the pair's lower edge
    sw = nfet_01v8(sb.finger_w_um, sb.l_um, sb.nf)
    sbx = bbox(sw.cell)
    sp = _place(cell, sw, snap(px0 - STRIP_GAP - M2_W - STRIP_GAP - sbx[2]), snap(py0 - sbx[1]))
    # serpentine: R1-R2 top, R2-R3 bottom, R3-R4 top (met2 bridges over the tap strips)
    for a, b, end in ((0, 1, "R1"), (1, 2, "R0"), (2, 3, "R1")):
        ya = _cy(heads[a][end])
        for h in (heads[a][end], heads[b][end]):
            _via(cell, _cx(h), ya)
        rect(cell, "met2", (_cx(heads[a][end]), ya - M2_W / 2, _cx(heads[b][end]), ya + M2_W / 2))
    top = snap(max(py1, max(h["R1"][3] for h in heads)) + PIN_LEN)
    # XOUT: R4 bottom head -> strip right of R4 -> top edge; pair drain pin -> strip
    x_out = snap(max(h["VSUB"][2] for h in heads) + STRIP_GAP + M2_W / 2)
    r4 = heads[3]["R0"]
    _via(cell, _cx(r4), _cy(r4))
    rect(cell, "met2", (_cx(r4), _cy(r4) - M2_W / 2, x_out, _cy(r4) + M2_W / 2))
    xo = pp["XOUT"]
    rect(cell, "met2", (xo[0], xo[1], x_out, xo[3]))
    xout = rect(cell, "met2", (x_out - M2_W / 2, _cy(r4) - M2_W / 2, x_out + M2_W / 2, top))
    # XIN: strip left of the pair from the switch drain up to the top edge, pair gate pin joined
    x_in = snap(px0 - STRIP_GAP - M2_W / 2)
    d = sp["D"]
    rect(cell, "met2", (d[0], d[1], x_in + M2_W / 2, d[3]))
    xi = pp["XIN"]
    rect(cell, "met2", (x_in - M2_W / 2, xi[1], xi[2], xi[3]))
    xin = rect(cell, "met2", (x_in - M2_W / 2, d[1], x_in + M2_W / 2, top))
    # nb0: switch source -> under the pair -> R1 bottom head
    s, r1 = sp["S"], heads[0]["R0"]
    y_nb = snap(min(py0, sbx[1] + sp["S"][1] - sw.pins["S"].box[1]) - STRIP_GAP)
    y_nb = snap(min(y_nb, r1[1] - STRIP_GAP))
    # the source bus is one via high: its via sits on a met1 stub left of the device (clear of the drain)
    xs = snap(s[0] - STUB_OUT)
    rect(cell, "met1", (xs - VIA_PAD / 2, s[1], s[0] + VIA_PAD, s[3]))
    rect(cell, "met2", (xs - VIA_PAD / 2, s[1], xs + VIA_PAD / 2, s[3]))
    rect(cell, "via", (xs - R.VIA1 / 2, _cy(s) - R.VIA1 / 2, xs + R.VIA1 / 2, _cy(s) + R.VIA1 / 2))
    rect(cell, "met2", (xs - M2_W / 2, y_nb - M2_W / 2, xs + M2_W / 2, s[3]))
    rect(cell, "met2", (xs - M2_W / 2, y_nb - M2_W / 2, _cx(r1) + M2_W / 2, y_nb + M2_W / 2))
    rect(cell, "met2", (_cx(r1) - M2_W / 2, y_nb - M2_W / 2, _cx(r1) + M2_W / 2, _cy(r1)))
    _via(cell, _cx(r1), _cy(r1))
    # VSS: met1 bar below everything, joined to each resistor tap, the switch body and the pair's ring
    y_bar = snap(y_nb - M2_W / 2 - STRIP_GAP - BAR_W)
    ring = pp["VSS"]
    bar = rect(cell, "met1", (sp["B"][0], y_bar, max(h["VSUB"][2] for h in heads), y_bar + BAR_W))
    for h in heads:
        rect(cell, "met1", (h["VSUB"][0], y_bar, h["VSUB"][2], h["VSUB"][1] + BAR_W))
    rect(cell, "met1", (sp["B"][0], y_bar, sp["B"][2], sp["B"][3]))
    rect(cell, "met1", (ring[2] - BAR_W, y_bar, ring[2], ring[3]))
    # EN: switch gate -> via -> met2 out to the left edge
    g = sp["G"]
    x_left = snap(sp["B"][0] - STRIP_GAP)
    _via(cell, _cx(g), _cy(g))
    en = rect(cell, "met2", (x_left, _cy(g) - M2_W / 2, _cx(g) + VIA_PAD / 2, _cy(g) + M2_W / 2))
    # pair top pins up to the top edge
    vbp = rect(cell, "met2", (pp["VBP"][0], pp["VBP"][1], pp["VBP"][2], top))
    # VDD: a narrow met1 riser from the ring's right end (a wide one would make the ring "large" metal1,
    # m1.3ab, next to the PMOS gate pad)
    vdd = rect(cell, "met1", (pp["VDD"][2] - RISER_W, pp["VDD"][1], pp["VDD"][2], top))
    pins = {"XIN": label(cell, "XIN", "met2", (xin[0], top - PIN_LEN, xin[2], top)),
            "XOUT": label(cell, "XOUT", "met2", (xout[0], top - PIN_LEN, xout[2], top)),
            "VBP": label(cell, "VBP", "met2", (vbp[0], top - PIN_LEN, vbp[2], top)),
            "EN": label(cell, "EN", "met2", (x_left, en[1], x_left + PIN_LEN, en[3])),
            "VDD": label(cell, "VDD", "met1", (vdd[0], top - PIN_LEN, vdd[2], top)),
            "VSS": label(cell, "VSS", "met1", (bar[0], bar[1], bar[2], bar[3]))}
    return Drawn(cell, pins, reference(path))


def reference(path) -> str:
    """The netlist's xo_core subcircuit (device lines as written) for LVS."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        w = line.split()
        if w[:2] == [".subckt", CELL]:
            inside = True
            if w[2:] != PORTS:
                raise ValueError(f"xo_core ports {w[2:]} differ from {PORTS}")
        elif inside and w and w[0].lower().startswith(".ends"):
            break
        elif inside and w and not w[0].startswith("*"):
            lines.append(line.strip())
    return subckt(CELL, PORTS, lines)

