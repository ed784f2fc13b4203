"""Multi-row MOS arrays and the row/channel routing helpers of the first generators (xo_kick.py and
squarer.py use them; xo_boost, where they were written, moved to the block generator).

An array folds a wide device into rows of fingers in one implant (and, for pfets, one nwell with n-tap
rows); its drain rows join on a met2 strap. The helpers route rows to channels with met1/met3/met4
stubs (route_rows.py).
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, bbox, cuts, grow, label, rect, snap, snap_up
from whirlo.layout.logic import M1_PAD_W, M2_W, m1_via
from whirlo.layout.mos import STRIP_W, MosParams, _core
from whirlo.layout.netparse import netlist_path
from whirlo.layout.route_rows import (INST_GAP, PAD3, STUB1_W, TRACK_W, VIA12_PAD, Channel, place,
                                     via_up)
from whirlo.layout.res_xhigh import res_xhigh_po
from whirlo.layout.tap import TAP_STRIP_W, tap_strip
from whirlo.verify.lvs import subckt_summary

# Array rows: between one row's top (gate bar, its pad) and the next row's tap, li.3 is the
# largest spacing met (m1.2, poly.5 are smaller).
ARRAY_ROW_GAP = R.LI_SPACE
# S and D stubs of one device: met3 pads (PAD3) of met4 stubs at m3.2, which also clears met3 stubs
S_STUB_PITCH = PAD3 + R.M3_SPACE
M3_WIDE_SPACE = 0.4               # m3.3d (Magic): met3 wider than 3 um to unrelated met3
CAP_VIA_CLEAR = 1.0               # via2 / via stacks kept this far from capm (capm.8 is 0.1)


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
