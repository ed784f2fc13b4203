"""Layout of cell xo_boost (netlist/xo_boost.spice) on the row/channel helpers of route_rows.py,
plus the multi-row MOS array and routing helpers that xo_kick.py shares.

Floorplan (um, origin at the lower left of MS):
  bottom row : RR serpentine (equal res_xhigh_po segments, both chain ends on top heads), the
               50-unit sink MS as a 10-row array, SN, SG; body taps on one p-tap rail (VSS);
               the 40 x 40 ramp MiM CR sits above RR and MS: both reach the channel only by met1
               (RR heads, MS gate) and join locally in met2 (MS drain to SN source, IBST), so no
               met3 comes within capm.11 of the cap; CR's gb plate rises by a met3 tab on its right,
               its VDD top plate by met4 into channel B;
  channels   : A (bottom row, met1/met3 stubs), B (top row, met4 stubs), see route_rows.Channel;
  top row    : SP, the mirror master MM right beside the boost MB (same orientation), the cascode
               MC; MB and MC are 4-row finger arrays (as wide as the bottom row) in one nwell with n-tap rows; MC's drain rows
               join on a wide met2 strap that leaves through the top edge as pin XOUT (~0.8 mA).
Ports: met2 track ends at the left edge (BOOST NBIAS), met1 rails (VDD VSS) at the left edge,
XOUT (met2, top edge), XIN (met2, bottom-left corner; the netlist leaves it unconnected).
"""
from __future__ import annotations

from functools import partial

import gdstk

from whirlo.layout import catalog
from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, bbox, cuts, grow, label, outline, rect, snap, snap_up
from whirlo.layout.logic import M1_PAD_W, M2_W, m1_via
from whirlo.layout.mos import STRIP_W, MosParams, _core, nfet_01v8, pfet_01v8
from whirlo.layout.netparse import netlist_path
from whirlo.layout.route_rows import (CH_MARGIN, INST_GAP, LEFT_MARGIN, PAD3, STUB1_W, STUB3_W, STUB4_W,
                                     TRACK_W, VIA12_PAD, Channel, draw_channels, finish,
                                     merge_nwell, mos_row, place, rail, reference, tie_vss,
                                     via_up)
from whirlo.layout.res_xhigh import res_xhigh_po
from whirlo.layout.tap import TAP_STRIP_W, tap_strip
from whirlo.verify.lvs import subckt_summary

CELL = "xo_boost"
# Array rows: between one row's top (gate bar, its pad) and the next row's tap, li.3 is the
# largest spacing met (m1.2, poly.5 are smaller).
ARRAY_ROW_GAP = R.LI_SPACE
# Wide crystal-pin metal: ~1 mA/um (met1/met2 DC, sky130 EM guideline, 0.36 um thick) with margin;
# the boost's 0.82 mA on 2 um.
XPIN_W_UM = 2.0
# S and D stubs of one device: met3 pads (PAD3) of met4 stubs at m3.2, which also clears met3 stubs
S_STUB_PITCH = PAD3 + R.M3_SPACE
M3_WIDE_SPACE = 0.4               # m3.3d (Magic): met3 wider than 3 um to unrelated met3
CAP_VIA_CLEAR = 1.0               # via2 / via stacks kept this far from capm (capm.8 is 0.1)
RES_SEG_MAX_UM = 40.0             # RR segment length limit: the serpentine is as tall as CR


# ---- netlist reading ------------------------------------------------------------------------------
def device_lines(cell: str, path=None) -> dict[str, dict]:
    """{instance: {'nodes': [...], 'model': str, params (lower-case keys, float values)}} of a
    subcircuit, resistors and caps included, m= and nf= read (the sizes are never retyped)."""
    _, lines = subckt_summary(path or netlist_path(cell), cell)
    out = {}
    for line in lines:
        w = line.split()
        model = next(x for x in w[1:] if "=" not in x and (x.startswith("sky130") or x == w[-1]))
        i = w.index(model)
        p = {k.lower(): float(v) for k, _, v in (x.partition("=") for x in w[i + 1:])}
        out[w[0]] = {"nodes": w[1:i], "model": model, **p}
    return out


def fingers(dev: dict) -> tuple[float, int]:
    """(finger width um, finger count) of a MOS line: W is the total per unit, m units."""
    nf, m = int(dev.get("nf", 1)), int(dev.get("m", 1))
    return snap(dev["w"] / nf), nf * m


def chain_segments(total_um: float, seg_max_um: float) -> tuple[int, float]:
    """(even segment count, segment length on grid) of a resistor of total_um drawn as equal series
    segments no longer than seg_max_um (even: both chain ends are top heads)."""
    n = 2
    while total_um / n > seg_max_um + 1e-9 or abs(snap(total_um / n) * n - total_um) > 1e-6:
        n += 2
        if n > 64:
            raise ValueError(f"no even split of {total_um} um into grid segments <= {seg_max_um}")
    return n, snap(total_um / n)


# ---- multi-row MOS array --------------------------------------------------------------------------
def _row_shapes(cell: gdstk.Cell, p: MosParams, implant: str, y: float) -> tuple[dict, float]:
    """One _core row copied into cell with its tap bottom at y; return boxes and the row top."""
    row = gdstk.Cell("row")
    b = _core(row, p, implant)
    tap_y1 = snap(b["S"][1] - R.M1_SPACE)
    oy = snap(y + TAP_STRIP_W - tap_y1)
    row_top = bbox(row)[3] + oy
    for poly in row.polygons:
        cell.add(poly.translate(0.0, oy))
    sh = {k: (v[0], snap(v[1] + oy), v[2], snap(v[3] + oy)) for k, v in b.items()}
    pad_top = (sh["G"][1] + sh["G"][3]) / 2 + M1_PAD_W / 2
    return sh, snap(max(row_top, pad_top))


def mos_array(w_um: float, l_um: float, nf: int, name: str | None = None, kind: str = "nfet",
              rows: int = 1, s_body: bool = True, dj_w: float = M2_W) -> Drawn:
    """nf fingers of w_um x l_um in `rows` stacked rows, each over its own body-tap row, all
    joined: gates by pads + a met2 strip on the left, drains by plates run right onto a met2
    strip dj_w wide (pin DJ), sources on the taps (s_body) or on a met1 strip on the right
    (pin S at its lower end), taps by a vertical tap on the left. pfet: one nwell, p-tap VSUB.
    Pins as the primitives (D last row's plate, G last row's bar, S, B row 0's tap) + DJ."""
    if nf % rows:
        raise ValueError(f"{nf} fingers do not split into {rows} rows")
    p, tap_kind = MosParams(w_um, l_um, nf // rows), ("p" if kind == "nfet" else "n")
    cell = gdstk.Cell(name or f"{kind}_array")
    implant = "nsdm" if kind == "nfet" else "psdm"
    timp = "psdm" if kind == "nfet" else "nsdm"
    y, rs = 0.0, []
    for _ in range(rows):
        sh, top = _row_shapes(cell, p, implant, y)
        rs.append(sh)
        y = snap(top + ARRAY_ROW_GAP)
    s0, s1 = rs[0]["S"][0], rs[0]["S"][2]
    xg = snap(s0 - R.M1_SPACE - M1_PAD_W / 2)
    x_tj = snap(xg - M1_PAD_W / 2 - R.M1_SPACE - TAP_STRIP_W)
    taps = []
    for k, sh in enumerate(rs):
        ty0 = snap(sh["S"][1] - R.M1_SPACE - TAP_STRIP_W)
        taps.append((x_tj + TAP_STRIP_W, ty0, s1, ty0 + TAP_STRIP_W))
        imp = tap_strip(cell, taps[-1], tap_kind)
        dimp = grow(sh["diff"], R.SDM_ENC_DIFF)
        rect(cell, timp, (imp[0], imp[3] - R.GRID, imp[2], dimp[1]))      # abut the diff implant
        if k:
            rect(cell, timp, (imp[0], prev_top, imp[2], imp[1] + R.GRID))   # abut the row below
        prev_top = dimp[3]
        g = sh["G"]
        rect(cell, "met1", (xg, g[1], g[2], g[3]))
        m1_via(cell, xg, snap((g[1] + g[3]) / 2), mcon=False)
        if s_body:
            rect(cell, "met1", (sh["S"][0], taps[-1][3], sh["S"][2], sh["S"][1]))
    tj = (x_tj, taps[0][1], x_tj + TAP_STRIP_W, taps[-1][3])
    tap_strip(cell, tj, tap_kind)
    gy = [snap((sh["G"][1] + sh["G"][3]) / 2) for sh in rs]
    rect(cell, "met2", (xg - M2_W / 2, gy[0] - VIA12_PAD / 2, xg + M2_W / 2, gy[-1] + VIA12_PAD / 2))
    x_d0 = s1 + R.M2_SPACE
    pins = {}
    if not s_body:
        xs = snap(s1 + R.M1_SPACE + STUB1_W / 2)   # via_up's met1 pad is the widest
        # S via: beside row 1's tap (clear of every D plate), or below row 0 for a single row
        yc = snap((taps[1][1] + taps[1][3]) / 2) if rows > 1 else rs[0]["S"][1] - VIA12_PAD / 2
        for sh in rs:
            rect(cell, "met1", (sh["S"][2] - R.GRID, sh["S"][1], xs, sh["S"][3]))
        sj = rect(cell, "met1", (xs - STUB1_W / 2, min(yc - VIA12_PAD / 2, rs[0]["S"][1]),
                                 xs + STUB1_W / 2, rs[-1]["S"][3]))
        pins["S"] = label(cell, "S", "met1", (sj[0], yc - VIA12_PAD / 2, sj[2], yc + VIA12_PAD / 2))
        # S via pads (met2, and met3 under a met4 stub) clear of the drain strap, also on met3
        x_d0 = snap(xs + max(VIA12_PAD / 2 + R.M2_SPACE, PAD3 / 2 + M3_WIDE_SPACE))
    for sh in rs:
        rect(cell, "met2", (sh["D"][2] - R.GRID, sh["D"][1], x_d0, sh["D"][3]))
    dj = rect(cell, "met2", (x_d0, rs[0]["D"][1], snap(x_d0 + dj_w), rs[-1]["D"][3]))
    pins.setdefault("S", label(cell, "S", "met1", rs[0]["S"]))
    pins.update(D=label(cell, "D", "met2", rs[-1]["D"]), G=label(cell, "G", "met1", rs[-1]["G"]),
                B=label(cell, "B", "met1", taps[0]), DJ=label(cell, "DJ", "met2", dj))
    if kind == "pfet":
        nw = rect(cell, "nwell", (x_tj - R.NWELL_ENC_NTAP, taps[0][1] - R.NWELL_ENC_NTAP,
                                  rs[0]["diff"][2] + R.NWELL_ENC_PDIFF,
                                  max(rs[-1]["G"][3], rs[-1]["diff"][3] + R.NWELL_ENC_PDIFF)))
        vy1 = snap(nw[1] - R.NWELL_SPACE_PTAP)
        sub = (x_tj, vy1 - TAP_STRIP_W, s1, vy1)
        pimp = tap_strip(cell, sub, "p")
        rect(cell, "psdm", (pimp[0], pimp[3] - R.GRID, pimp[2], taps[0][1] - R.SDM_ENC_DIFF))
        pins["VSUB"] = label(cell, "VSUB", "met1", sub)
    return Drawn(cell, pins, "")


# ---- routing of placed devices --------------------------------------------------------------------
def connect(ch: Channel, cell: gdstk.Cell, pins: dict, nets: dict, body: str, up: bool) -> None:
    """Route a placed MOS to channel ch (up: the device is below it). nets: D G S, a None net is
    routed by the caller. G by met1 from the bar, D (plate) and S by met3 (from above met4);
    S equal to body is tied to the tap by met1."""
    vert = "met3" if up else "met4"
    g = pins["G"]
    if nets.get("G"):
        ch.stub(nets["G"], "met1", snap((g[0] + g[2]) / 2), g[3] if up else g[1])
    d = pins["D"]
    if nets.get("D"):
        dx, dy = snap(d[0] + STRIP_W / 2), snap((d[1] + d[3]) / 2)
        via_up(cell, dx, dy, "met2", vert)
        ch.stub(nets["D"], vert, dx, dy)
    s, b = pins["S"], pins["B"]
    if nets.get("S") == body:
        lo, hi = (b, s) if up else (s, b)
        rect(cell, "met1", (s[0], lo[3], min(s[2], b[2]), hi[1]))
    elif nets.get("S"):
        sy = snap((s[1] + s[3]) / 2)
        if width_ok(s):                      # an array's S strip: stub at its centre
            sx = snap((s[0] + s[2]) / 2)
        else:                                # a bus: left end, a stub pitch clear of the D stub
            sx = snap(min(s[0] + STRIP_W / 2, d[0] + STRIP_W / 2 - S_STUB_PITCH))
            rect(cell, "met1", (sx - STRIP_W / 2, s[1], s[0] + R.GRID, s[3]))
        via_up(cell, sx, sy, "met1", vert)
        ch.stub(nets["S"], vert, sx, sy)


def width_ok(box: Box) -> bool:
    """True for a narrow (strip-wide) vertical S pin: the stub goes at its centre."""
    return box[2] - box[0] <= STUB1_W + 1e-6


def res_chain(cell: gdstk.Cell, ch: Channel, prefix: str, w_um: float, seg_um: float, n: int,
              nets: tuple[str, str], x: float, rail_box: Box) -> tuple[float, list]:
    """n equal res_xhigh_po segments left to right from x on the rail; heads alternately joined by
    met2 jumpers (bottom, top, ...); both chain ends (top heads, n even) reach ch by met1; each
    segment's p-tap drops to the rail. Return (x after the chain, placed segment pins)."""
    d = res_xhigh_po(w_um, seg_um, name=f"{prefix}_seg")
    rb = bbox(d.cell)
    segs = []
    for _ in range(n):
        segs.append(place(cell, d, x - rb[0], rail_box[3] + R.M1_SPACE - rb[1]))
        x = snap(segs[-1]["bbox"][2] + INST_GAP)
        sub = segs[-1]["VSUB"]
        rect(cell, "met1", (sub[0], rail_box[1], sub[2], sub[1]))
    for i in range(n - 1):
        h = "R0" if i % 2 == 0 else "R1"
        a, b = segs[i][h], segs[i + 1][h]
        yc = snap((a[1] + a[3]) / 2)
        xa, xb = snap((a[0] + a[2]) / 2), snap((b[0] + b[2]) / 2)
        for xx in (xa, xb):
            rect(cell, "via", grow((xx, yc, xx, yc), R.VIA1 / 2))
        rect(cell, "met2", (xa - PAD3 / 2, yc - TRACK_W / 2, xb + PAD3 / 2, yc + TRACK_W / 2))
    for head, net in ((segs[0]["R1"], nets[0]), (segs[-1]["R1"], nets[1])):
        ch.stub(net, "met1", snap((head[0] + head[2]) / 2), head[3])
    return x, segs


def mim_plate(cell: gdstk.Cell, x: float, y: float, side: float) -> tuple[Box, Box, Box]:
    """capm side x side at (x, y), via3 array, met4 top plate, met3 bottom plate (capm.3);
    return (capm, met4, met3)."""
    capm = rect(cell, "capm", (x, y, x + side, y + side))
    cuts(cell, "via3", capm, R.VIA3, R.VIA3_SPACE, 2 * R.CAPM_ENC_VIA3, 2 * R.CAPM_ENC_VIA3)
    m4 = rect(cell, "met4", grow(capm, -R.CAPM_ENC_VIA3))
    return capm, m4, rect(cell, "met3", grow(capm, R.M3_ENC_CAPM))


def free_stub(ch: Channel, net: str, layer: str, lo: float, hi: float, y_pin: float) -> float:
    """Add a stub at the first x from the middle of [lo, hi] outwards where Channel.check passes."""
    mid, step = snap((lo + hi) / 2), snap_up(TRACK_W)
    for k in range(int((hi - lo) / step) + 2):
        for x in (snap(mid + k * step), snap(mid - k * step)):
            if lo <= x <= hi:
                ch.stub(net, layer, x, y_pin)
                try:
                    ch.check()
                    return x
                except ValueError:
                    ch.stubs.pop()
    raise ValueError(f"no free {layer} stub position for {net} in [{lo}, {hi}]")


def reach(devs: list) -> float:
    """Mirrored row: from the n-tap edge to the lowest shape (the tallest unit decides where the mirrored row starts)."""
    return snap(max(bbox(d.cell)[3] - d.pins["B"].box[3] for d in devs))


def tie_vdd(cell: gdstk.Cell, ch: Channel, vdd: Box, x: float) -> None:
    """Tie the VDD rail to ch's VDD track by a met4 stub at x (from above)."""
    y = snap((vdd[1] + vdd[3]) / 2)
    via_up(cell, x, y, "met1", "met4")
    ch.stub("VDD", "met4", x, y)


def edge_pins(top: gdstk.Cell, tracks: dict, rails: dict, ports: list, x_left: float) -> dict:
    """Label rails (met1) and port tracks (met2) at their left ends (x_left)."""
    pins = {}
    for n, b in rails.items():
        pins[n] = label(top, n, "met1", (x_left, b[1], x_left + VIA12_PAD, b[3]))
    for n in ports:
        b = tracks[n]
        pins[n] = label(top, n, "met2", (b[0], b[1], b[0] + VIA12_PAD, b[3]))
    return pins


# ---- xo_boost -------------------------------------------------------------------------------------
MS_ROWS = 10                      # 50 units in 10 rows of 5: as tall as the RR serpentine
MB_ROWS = 4                       # boost and cascode arrays: 4 rows each (folded over the bottom row)
MC_ROWS = 4


def _specs(devs: dict, faults: dict) -> tuple[list, list]:
    """Bottom and top row specs (name, generator, finger W, L, fingers, D, G, S) from the netlist.
    faults: {instance: finger W} draws that device at another width (planted LVS faults)."""
    def spec(inst, gen, **kw):
        d = devs[inst]
        fw, n = fingers(d)
        fw = faults.get(inst, fw)
        g = partial(gen, **kw) if kw else gen
        return (inst, g, fw, d["l"], n, *d["nodes"][:3])
    nrow = [spec("XMS", mos_array, kind="nfet", rows=MS_ROWS), spec("XSN", nfet_01v8),
            spec("XSG", nfet_01v8)]
    prow = [spec("XSP", pfet_01v8), spec("XMM", pfet_01v8),
            spec("XMB", mos_array, kind="pfet", rows=MB_ROWS),
            spec("XMC", mos_array, kind="pfet", rows=MC_ROWS, s_body=False, dj_w=XPIN_W_UM)]
    return nrow, prow


def xo_boost(name: str = CELL, faults: dict | None = None, drop_vias: bool = False) -> Drawn:
    """xo_boost layout (see module docstring). faults: {instance: finger W um} (planted wrong
    width); drop_vias: leave out the IBST via (planted missing connection). Reference = netlist."""
    devs = device_lines(CELL)
    nrow_s, prow_s = _specs(devs, faults or {})
    top = gdstk.Cell(name)
    nrow = mos_row(top, nrow_s, False, 0.0, {"XMS": CAP_VIA_CLEAR + R.CAPM_M3_SPACE,
                                             "XSN": S_STUB_PITCH})
    p = {s[0]: pins for s, pins in nrow}
    rail_box = p["XMS"]["B"]
    rr = [devs[f"XRR{i}"] for i in range(1, 5)]
    n, seg = chain_segments(sum(d["l"] for d in rr), RES_SEG_MAX_UM)
    w_res = float(rr[0]["model"].rsplit("_", 1)[1].replace("p", "."))
    pending = Channel(0.0, [])
    probe = res_xhigh_po(w_res, seg, name="probe")
    chain_w = n * (bbox(probe.cell)[2] - bbox(probe.cell)[0] + INST_GAP)
    x0 = snap(p["XMS"]["bbox"][0] - chain_w)
    _, segs = res_chain(top, pending, name, w_res, seg, n, (rr[0]["nodes"][0], rr[-1]["nodes"][1]),
                        x0, rail_box)
    # IBST: MS drain strap (met2) along to SN's source bus, one via1 there.
    dj, sn = p["XMS"]["DJ"], p["XSN"]["S"]
    vx = snap(sn[0] + R.VIA1 / 2 + R.M1_ENC_VIA1_1DIR)       # via.5a along the bus
    vy = snap((sn[1] + sn[3]) / 2)
    h = R.VIA1 / 2 + R.M2_ENC_VIA1_1DIR                        # m2.5 across the strap
    rect(top, "met2", (dj[0], vy - h, vx + R.VIA1 / 2 + R.M2_ENC_VIA1, vy + h))
    rect(top, "met2", (dj[0], vy - h, dj[2], dj[1] + R.GRID))
    if not drop_vias:
        rect(top, "via", grow((vx, vy, vx, vy), R.VIA1 / 2))
    row_top = max(max(q["bbox"][3] for q in p.values()), max(s["bbox"][3] for s in segs))
    cha_nets = ["NBIAS", "BOOST", "vbm", "gb", "nu", "VSS"]
    cha = Channel(row_top + CH_MARGIN, cha_nets)
    cha.stubs = pending.stubs
    for s, pins in nrow:
        nets = dict(zip("DGS", s[5:8]))
        if s[0] == "XMS":
            nets["D"] = None
        if s[0] == "XSN":
            nets["S"] = None
        connect(cha, top, pins, nets, "VSS", up=True)
    # CR over RR and MS: right edge capm.11 (+ via clearance) left of SN, bottom on the rail.
    side = devs["XCR"]["w"]
    cx1 = snap(p["XSN"]["bbox"][0] - R.CAPM_M3_SPACE - CAP_VIA_CLEAR)
    capm, m4, m3 = mim_plate(top, snap(cx1 - side), rail_box[1], side)
    if capm[3] + R.CAPM_M3_SPACE + PAD3 > cha.y1:
        raise ValueError("CR reaches channel A's met3 pads: lengthen the RR segments")
    tab_x = snap(m3[2] + STUB3_W / 2)
    rect(top, "met3", (m3[2] - R.GRID, m3[3] - STUB3_W, tab_x + STUB3_W / 2, m3[3]))
    cha.stub(devs["XCR"]["nodes"][1], "met3", tab_x, m3[3] - STUB3_W / 2)
    chb = Channel(cha.y1, ["nu", "BOOST", "vbm", "gb", "nc", "VDD", "VSS"])
    drawn = [s[1](s[2], s[3], s[4], name=f"{name}_{s[0]}") for s in prow_s]
    prow = mos_row(top, prow_s, True, chb.y1 + CH_MARGIN + reach(drawn))
    q = {s[0]: pins for s, pins in prow}
    for s, pins in prow:
        nets = dict(zip("DGS", s[5:8]))
        if s[0] == "XMC":
            nets["D"] = None       # XOUT: wide strap to the top edge
        connect(chb, top, pins, nets, "VDD", up=False)
    merge_nwell(top, prow)
    free_stub(chb, devs["XCR"]["nodes"][0], "met4", m4[0] + PAD3, m4[2] - PAD3, m4[3] - STUB4_W)
    return _finish(top, name, cha, chb, nrow, prow, q["XMC"]["DJ"], capm)


def _finish(top, name, cha, chb, nrow, prow, xout_dj: Box, capm: Box) -> Drawn:
    """Rails to the left edge (clear of CR by capm.11), VSS/VDD ties, channels, XOUT strap, pins."""
    x_left = snap(min(bbox(top)[0], 0.0) - LEFT_MARGIN - R.CAPM_M3_SPACE)
    vss_n = rail(top, [pins["B"] for _, pins in nrow], x_left)
    vss_p = rail(top, [pins["VSUB"] for _, pins in prow], x_left)
    vdd = rail(top, [pins["B"] for _, pins in prow], x_left)
    tie_vss(top, cha, chb, vss_n, vss_p)
    tie_vdd(top, chb, vdd, snap(x_left + 3 * VIA12_PAD + R.M3_SPACE))
    tracks = draw_channels(top, cha, chb, x_left)
    y_top = bbox(top)[3]
    xo = rect(top, "met2", (xout_dj[0], xout_dj[1], xout_dj[2], y_top))
    finish(top)
    pins = edge_pins(top, tracks, {"VDD": vdd, "VSS": vss_n}, ["BOOST", "NBIAS"], x_left)
    pins["XOUT"] = label(top, "XOUT", "met2", (xo[0], y_top - VIA12_PAD, xo[2], y_top))
    y0 = bbox(top)[1]
    xin = rect(top, "met2", (x_left, y0 - R.M2_SPACE - VIA12_PAD, x_left + VIA12_PAD,
                             y0 - R.M2_SPACE))
    pins["XIN"] = label(top, "XIN", "met2", xin)
    outline(top)
    return Drawn(top, pins, reference(CELL))



