"""Layout of cell xo_kick (netlist/xo_kick.spice) on the row/channel helpers of route_rows.py and the
array/routing helpers of mos_array.py; the three lg_inv stay instances (hierarchical LVS).

Floorplan (um):
  bottom row : KN, the short pair N2 and N1 (finger arrays, drains joined on wide met2 straps),
               the inverters XI3 XI1 XI2 abutted (shared rails), the RC delays: R1 and R2 as
               serpentines of equal res_xhigh_po segments, with the MiMs C1 and C2 over them (bottom
               plates dropped to the VSS rail, top plates by met4 into channel A);
  channels   : A (bottom row), B (top row), see route_rows.Channel;
  top row    : KP, the pull-up pair P1, P2 (2-row arrays in one nwell), P2 right-aligned with N1.
Crystal pins (mA during the kick): XIN leaves P2's drain strap (wide met2) through the top edge and
reaches N1's drain strap on a wide met3 strap straight down across both channels (stubs of other
nets are kept off it by the channel's own collision check); XOUT leaves N2's drain strap (wide met2)
through the bottom edge. N2 is drawn with its XOUT terminal as drain (MOS D/S are symmetric).
Ports: EN ENB on met2 track ends at the left edge, VDD VSS met1 rails at the left edge.
"""
from __future__ import annotations

from functools import partial

import gdstk

from whirlo.layout import catalog
from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, bbox, cuts, grow, label, outline, rect, snap, snap_up
from whirlo.layout.lg_inv import lg_inv
from whirlo.layout.mos import nfet_01v8, pfet_01v8
from whirlo.layout.netparse import circuit_text, netlist_path
from whirlo.layout.route_rows import (CH_MARGIN, INST_GAP, LEFT_MARGIN, PAD3, STUB1_W, STUB3_W,
                                     VIA12_PAD, Channel, draw_channels, finish, merge_nwell,
                                     mos_row, rail, tie_vss, via_up)
from whirlo.layout.mos_array import (CAP_VIA_CLEAR, M3_WIDE_SPACE, S_STUB_PITCH, chain_segments, connect,
                                    device_lines, edge_pins, fingers, free_stub, mim_plate,
                                    mos_array, reach, res_chain, tie_vdd)

CELL = "xo_kick"
XPIN_W_UM = 4.0                   # ~5 mA kick edges (5 ns) on the crystal pins; ~1 mA/um met2/met3
RES_SEG_MAX_UM = 16.0             # serpentine as tall as the N arrays + C2; the MiMs over it
ARRAY_ROWS = {"XP1": 2, "XP2": 2, "XN1": 2, "XN2": 2}
STRAP_CLEAR = snap_up(PAD3 + M3_WIDE_SPACE)  # strap to a neighbour's stub pads (m3.3d)
INV_PAD_DY = snap_up(R.M1_SPACE + STUB1_W)  # inverter A via1 pad above the VDD rail (m1.2)
INV_Y_DY = snap_up(INV_PAD_DY + VIA12_PAD + R.M2_SPACE)   # Y via2 pad above A's met2 (m2.2)


def _specs(devs: dict, faults: dict) -> tuple[list, list]:
    """Bottom and top row specs from the netlist; faults {instance: finger W} (planted)."""
    def spec(inst, gen, swap=False, **kw):
        d = devs[inst]
        fw, n = fingers(d)
        dn, g, sn = d["nodes"][:3]
        if swap:
            dn, sn = sn, dn
        gen = partial(gen, **kw) if kw else gen
        return (inst, gen, faults.get(inst, fw), d["l"], n, dn, g, sn)
    arr = dict(s_body=False, dj_w=XPIN_W_UM)
    nrow = [spec("XKN", nfet_01v8),
            spec("XN2", mos_array, swap=True, kind="nfet", rows=ARRAY_ROWS["XN2"], **arr),
            spec("XN1", mos_array, kind="nfet", rows=ARRAY_ROWS["XN1"], **arr)]
    prow = [spec("XKP", pfet_01v8),
            spec("XP1", mos_array, kind="pfet", rows=ARRAY_ROWS["XP1"]),
            spec("XP2", mos_array, kind="pfet", rows=ARRAY_ROWS["XP2"], **arr)]
    return nrow, prow


def _inverters(cell: gdstk.Cell, ch: Channel, insts: list, x: float, rail_box: Box,
               drop_first: bool = False) -> tuple:
    """Place lg_inv instances abutted from x on the rail (references added later by the caller);
    A rises by met1, Y by met3 (pins are closer than one met3 stub pitch); VDD rail extended right
    to a via stack and a met3 stub. Return (references [(cell, origin)], row box, x after)."""
    inv = lg_inv()
    vdd, vss = inv.pins["VDD"].box, inv.pins["VSS"].box
    y0 = snap(rail_box[1] - vss[1])
    refs, x0 = [], x
    for _, nets in insts:
        refs.append((inv.cell, (x, y0)))
        a, y = inv.pins["A"].box, inv.pins["Y"].box
        top = y0 + vdd[3]
        ax, yx = snap(x + (a[0] + a[2]) / 2), snap(x + (y[0] + y[2]) / 2)
        ya, yy = snap(top + INV_PAD_DY), snap(top + INV_Y_DY)
        rect(cell, "met2", (x + a[0], top - R.GRID, x + a[2], ya + R.VIA1 / 2 + R.M2_ENC_VIA1_1DIR))
        if not (drop_first and not refs[:-1]):      # planted fault: first input left open
            rect(cell, "via", grow((ax, ya, ax, ya), R.VIA1 / 2))
        rect(cell, "met1", (ax - STUB1_W / 2, ya - STUB1_W / 2, ax + STUB1_W / 2, ya + STUB1_W / 2))
        ch.stub(nets[0], "met1", ax, ya)
        rect(cell, "met2", (x + y[0], top - R.GRID, x + y[2], yy))
        via_up(cell, yx, yy, "met2", "met3")
        ch.stub(nets[1], "met3", yx, yy)
        x = snap(x + vss[2])
    ext = snap(x + S_STUB_PITCH)
    rect(cell, "met1", (x - R.GRID, y0 + vdd[1], ext + PAD3 / 2, y0 + vdd[3]))
    yv = snap(y0 + (vdd[1] + vdd[3]) / 2)
    via_up(cell, ext, yv, "met1", "met3")
    ch.stub("VDD", "met3", ext, yv)
    return refs, (x0, rail_box[1], x, rail_box[3]), snap(ext + PAD3 / 2 + INST_GAP)


def _caps(cell: gdstk.Cell, todo: list, caps: list, x: float, rail_box: Box) -> float:
    """MiMs left to right from x, each on its own met3 plate dropped to the VSS rail by a tab and a
    via stack (CAP_VIA_CLEAR below capm); the top plates' met4 stubs are appended to `todo`
    (free_stub arguments, placed once the channel exists). Return x after."""
    yc = snap((rail_box[1] + rail_box[3]) / 2)
    for side, net in caps:
        y = snap(yc + PAD3 / 2 + CAP_VIA_CLEAR + R.M3_ENC_CAPM)
        capm, m4, m3 = mim_plate(cell, snap(x + R.M3_ENC_CAPM), y, side)
        tx = snap(m3[0] + PAD3 / 2)
        rect(cell, "met3", (m3[0], yc - PAD3 / 2, m3[0] + PAD3, m3[1] + R.GRID))
        via_up(cell, tx, yc, "met1", "met3")
        todo.append((net, "met4", m4[0] + PAD3, m4[2] - PAD3, m4[3] - PAD3))
        x = snap(m3[2] + snap_up(R.CAPM_2B_SPACE))
    return x


def _strap(cell: gdstk.Cell, cha: Channel, chb: Channel, lo: Box, hi: Box) -> None:
    """Wide met3 XIN strap from drain strap `lo` (bottom row) to `hi` (top row), via2 arrays on both;
    met3 stubs across its width enter both channels so that their check keeps other nets off."""
    x0, x1 = max(lo[0], hi[0]), min(lo[2], hi[2])
    if x1 - x0 < XPIN_W_UM - 1e-6:
        raise ValueError(f"XIN straps do not line up: {lo} / {hi}")
    rect(cell, "met3", (x0, lo[1], x1, hi[3]))
    for b in (lo, hi):
        cuts(cell, "via2", (x0, b[1], x1, b[3]), R.VIA2, R.VIA2_SPACE, R.M3_ENC_VIA2_1DIR,
             R.M3_ENC_VIA2_1DIR)
    n = int((x1 - x0 - STUB3_W) / STUB3_W) + 1
    for i in range(n):
        x = snap(x0 + STUB3_W / 2 + i * (x1 - x0 - STUB3_W) / max(n - 1, 1))
        cha.stub("XIN", "met3", x, lo[3] - STUB3_W)
        chb.stub("XIN", "met3", x, hi[1] + STUB3_W)


def xo_kick(name: str = CELL, faults: dict | None = None, drop_via: bool = False) -> Drawn:
    """xo_kick layout (module docstring). faults {instance: finger W um}: planted wrong width;
    drop_via: leave out XI3's input via (planted missing connection). Reference = netlist files."""
    devs = device_lines(CELL)
    nrow_s, prow_s = _specs(devs, faults or {})
    top = gdstk.Cell(name)
    room = {"XKN": S_STUB_PITCH, "XN2": S_STUB_PITCH, "XN1": STRAP_CLEAR}
    # N1's and P2's drain straps line up (the XIN strap runs straight): pad the shorter row
    n_dj = mos_row(gdstk.Cell("probe_n"), nrow_s, False, 0.0, room)[-1][1]["DJ"][2]
    p_dj = mos_row(gdstk.Cell("probe_p"), prow_s, True, 0.0, {})[-1][1]["DJ"][2]
    room["XN2"] = snap(room["XN2"] + max(0.0, p_dj - n_dj))
    nrow = mos_row(top, nrow_s, False, 0.0, room)
    p = {s[0]: pins for s, pins in nrow}
    rail_box = p["XKN"]["B"]
    pending = Channel(0.0, [])
    for s, pins in nrow:
        nets = dict(zip("DGS", s[5:8]))
        if s[0] in ("XN1", "XN2"):
            nets["D"] = None               # wide straps
        connect(pending, top, pins, nets, "VSS", up=True)
    dj = p["XN2"]["DJ"]                    # KP's XOUT hold joins N2's strap through the channels
    xc, yc = snap((dj[0] + dj[2]) / 2), snap(dj[3] - VIA12_PAD / 2)
    via_up(top, xc, yc, "met2", "met3")
    pending.stub("XOUT", "met3", xc, yc)
    x = snap(p["XN1"]["bbox"][2] + STRAP_CLEAR)
    insts = [(k, devs[k]["nodes"][:2]) for k in ("XI3", "XI1", "XI2")]
    refs, inv_box, x = _inverters(top, pending, insts, x, rail_box, drop_via)
    x_res = x
    x = _resistors(top, pending, devs, x, rail_box)
    cap_stubs = []                         # the MiMs sit over the resistors (met1/met2 only there)
    x = _caps(top, cap_stubs, [(devs[c]["w"], devs[c]["nodes"][0]) for c in ("XC1", "XC2")],
              snap(x_res + R.CAPM_M3_SPACE), rail_box)      # capm.11 from the inverters' met3 tie
    row_top = max(bbox(top)[3], *(q["bbox"][3] for q in p.values()))
    cha = Channel(row_top + CH_MARGIN, ["ENB", "EN", "d1", "d1b", "d2b", "e1", "e2", "ns", "XOUT",
                                        "VDD", "VSS", "XIN"])
    cha.stubs = pending.stubs
    for args in cap_stubs:
        free_stub(cha, *args)
    chb = Channel(cha.y1, ["XIN", "XOUT", "EN", "ENB", "nk", "d1", "VDD", "VSS"])
    drawn = [s[1](s[2], s[3], s[4], name=f"{name}_{s[0]}") for s in prow_s]
    shift = snap(p["XN1"]["DJ"][2] - p_dj)
    prow = mos_row(top, prow_s, True, chb.y1 + CH_MARGIN + reach(drawn), {"XP1": shift})
    q = {s[0]: pins for s, pins in prow}
    for s, pins in prow:
        nets = dict(zip("DGS", s[5:8]))
        if s[0] == "XP2":
            nets["D"] = None
        connect(chb, top, pins, nets, "VDD", up=False)
    merge_nwell(top, prow)
    _strap(top, cha, chb, p["XN1"]["DJ"], q["XP2"]["DJ"])
    return _finish(top, name, cha, chb, nrow, prow, inv_box, refs,
                   (p["XN2"]["DJ"], q["XP2"]["DJ"]))


def _resistors(cell: gdstk.Cell, ch: Channel, devs: dict, x: float, rail_box: Box) -> float:
    """R1 (XR1) and R2 (XR2A..D in series) as serpentines of equal segments; return x after."""
    groups = [["XR1"], ["XR2A", "XR2B", "XR2C", "XR2D"]]
    for g in groups:
        rs = [devs[k] for k in g]
        n, seg = chain_segments(sum(d["l"] for d in rs), RES_SEG_MAX_UM)
        w = float(rs[0]["model"].rsplit("_", 1)[1].replace("p", "."))
        x, _ = res_chain(cell, ch, f"{CELL}_{g[0]}", w, seg, n,
                         (rs[0]["nodes"][0], rs[-1]["nodes"][1]), x, rail_box)
    return x


def _finish(top, name, cha, chb, nrow, prow, inv_box, refs, straps) -> Drawn:
    """Rails, ties, channels, the XOUT/XIN pin straps, flatten, inverter instances, pins."""
    x_left = snap(min(bbox(top)[0], 0.0) - LEFT_MARGIN - 2 * S_STUB_PITCH)   # room for 2 ties
    vss_n = rail(top, [pins["B"] for _, pins in nrow] + [inv_box], x_left)
    vss_n = rect(top, "met1", (x_left, vss_n[1], bbox(top)[2], vss_n[3]))
    vss_p = rail(top, [pins["VSUB"] for _, pins in prow], x_left)
    vdd = rail(top, [pins["B"] for _, pins in prow], x_left)
    tie_vss(top, cha, chb, vss_n, vss_p)
    tie_vdd(top, chb, vdd, snap(x_left + 1.5 * VIA12_PAD + S_STUB_PITCH))   # beside tie_vss
    tracks = draw_channels(top, cha, chb, x_left)
    y0, y1 = bbox(top)[1], bbox(top)[3]
    xo = rect(top, "met2", (straps[0][0], y0, straps[0][2], straps[0][3]))
    xi = rect(top, "met2", (straps[1][0], straps[1][1], straps[1][2], y1))
    finish(top)
    for c, origin in refs:
        top.add(gdstk.Reference(c, origin))
    pins = edge_pins(top, tracks, {"VDD": vdd, "VSS": vss_n}, ["EN", "ENB"], x_left)
    pins["XOUT"] = label(top, "XOUT", "met2", (xo[0], y0, xo[2], y0 + VIA12_PAD))
    pins["XIN"] = label(top, "XIN", "met2", (xi[0], y1 - VIA12_PAD, xi[2], y1))
    spice = circuit_text(netlist_path(CELL)) + circuit_text(netlist_path("lg_inv"))
    outline(top)
    return Drawn(top, pins, spice)



