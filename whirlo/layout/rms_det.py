"""Layout of cell rms_det (netlist/rms_det.spice), on the row/channel helpers of ptat_bias.py.

Floorplan, bottom to top (um):
  MiM row A  : CS (XIN/G1, own G1 bottom plate), CR2, CP, CQ2, DV on one VSS bottom plate; each top
               plate (met4) lands by via3 on met3 1.34 um (capm.11) above the caps and rises by met3;
  nfet row   : lvt diodes as W=2.5 units M1 M2 M3 M3 M2 M1 (common centroid: each device's two
               halves sit symmetric about the row centre), dummy gates at both ends, all in one
               orientation; then the filter resistors RF1-3 and RA as serpentines of four equal
               segments (netgen adds equal series segments), RB, RC, and the pnp QE;
  channel A / channel B : met2 tracks (see ptat_bias.Channel);
  pfet row   : BEa(5) B1 B2 B3 BEb(5): the three detector bias units between the halves of the
               pnp bias, mirrored (gates face the channel), one nwell;
  MiM row B  : CF1 CF2 CF3 DS on one VSS plate; top plates drop by met4 into channel B.
Ports: PBIAS XIN DET REF REFV on met2 at the left edge, VDD VSS on met1 rails at the left edge.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import catalog
from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, bbox, cuts, grow, rect, snap, snap_up
from whirlo.layout.mos import nfet_01v8_lvt, pfet_01v8
from whirlo.layout.pnp import pnp_05v5_w3p40l3p40
from whirlo.layout.ptat_bias import (CH_MARGIN, DUMMY_ROOM, INST_GAP, LEFT_MARGIN, PAD3, STUB4_W,
                                     TRACK_W, Channel, connect_fet, draw_channels, dummy_poly, finish,
                                     merge_nwell, mos_row, pins_and_ref, place, rail, row_nets,
                                     tie_vss, via_up)
from whirlo.layout.res_xhigh import res_xhigh_po

UNIT_W = 2.5                  # lvt diode unit width (two units per device: W=5)
LVT_L = 1.0                   # lvt diode length
NROW = [(f"M{i}{k}", nfet_01v8_lvt, UNIT_W, LVT_L, 1, f"G{i}", f"G{i}", s)
        for k, (i, s) in enumerate([(1, "VS"), (2, "VSS"), (3, "VSV"), (3, "VSV"), (2, "VSS"),
                                    (1, "VS")])]
PROW = [("BEa", pfet_01v8, 1.0, 4.0, 5, "VE", "PBIAS", "VDD"),
        ("B1", pfet_01v8, 1.0, 4.0, 1, "G1", "PBIAS", "VDD"),
        ("B2", pfet_01v8, 1.0, 4.0, 1, "G2", "PBIAS", "VDD"),
        ("B3", pfet_01v8, 1.0, 4.0, 1, "G3", "PBIAS", "VDD"),
        ("BEb", pfet_01v8, 1.0, 4.0, 5, "VE", "PBIAS", "VDD")]
# resistors: (name, W, total L, equal segments, net at the first (top) head, net at the last head)
RES = [("RF1", 0.35, 68.0, 4, "G1", "DET"), ("RF2", 0.35, 68.0, 4, "G2", "REF"),
       ("RF3", 0.35, 68.0, 4, "G3", "REFV"), ("RA", 0.35, 65.0, 4, "VE", "VS"),
       ("RB", 1.41, 5.6, 1, "VS", "VSV"), ("RC", 1.41, 8.0, 1, "VSV", "VSS")]
# MiM: (name, side, top-plate net); bottom plates VSS except CS (G1)
CAPS_A = [("CS", 15.0, "XIN"), ("CR2", 15.0, "G2"), ("CP", 22.0, "G1"), ("CQ2", 22.0, "G2"),
          ("DV", 22.0, "VSV")]
CAPS_B = [("CF1", 22.0, "DET"), ("CF2", 22.0, "REF"), ("CF3", 22.0, "REFV"), ("DS", 22.0, "VS")]
CAP_SEP_PLATES = snap_up(2 * R.M3_ENC_CAPM + R.CAPM_2B_SPACE)   # capm.2b: separate bottom plates
VIA3_INSET = 2 * R.CAPM_ENC_VIA3                              # as in mim.py (capm.4 with margin)
M4_INSET = R.CAPM_ENC_VIA3
LAND = snap_up(R.CAPM_M3_SPACE + PAD3 / 2 + R.M3_SPACE)       # capm edge to a via3 landing (capm.11)
STEP = snap_up(TRACK_W)                                       # search step for a free stub x
PORTS = ["PBIAS", "XIN", "DET", "REF", "REFV"]


def _mim(cell: gdstk.Cell, x: float, y: float, side: float) -> tuple[Box, Box]:
    """capm side x side at (x, y) with its via3 array and met4 top plate; return (capm, met4)."""
    capm = rect(cell, "capm", (x, y, x + side, y + side))
    cuts(cell, "via3", capm, R.VIA3, R.VIA3_SPACE, VIA3_INSET, VIA3_INSET)
    return capm, rect(cell, "met4", grow(capm, -M4_INSET))


def _cap_row(cell: gdstk.Cell, caps: list, y_edge: float, below: bool) -> dict:
    """A row of MiMs with their edge nearest the devices at y_edge; CS gets its own plate.
    Return {name: (capm, met4)} and 'plate' (VSS met3 box), 'cs_plate' when CS is present."""
    out, x, plate = {}, 0.0, None
    for name, side, _ in caps:
        y = y_edge - side if below else y_edge
        out[name] = _mim(cell, x, y, side)
        b = grow(out[name][0], R.M3_ENC_CAPM)
        if name == "CS":
            out["cs_plate"] = rect(cell, "met3", b)
            x = snap(x + side + CAP_SEP_PLATES)
            continue
        plate = b if plate is None else (min(plate[0], b[0]), min(plate[1], b[1]),
                                         max(plate[2], b[2]), max(plate[3], b[3]))
        x = snap(x + side + R.CAPM_2A_SPACE)
    out["plate"] = rect(cell, "met3", plate)
    return out


def _free_x(ch: Channel, net: str, layer: str, lo: float, hi: float, y_pin: float) -> float:
    """First x from the middle of [lo, hi] outwards where a stub fits (Channel.check passes)."""
    mid, k = snap((lo + hi) / 2), 0
    while mid - k * STEP >= lo or mid + k * STEP <= hi:
        for x in (mid + k * STEP, mid - k * STEP):
            if lo <= x <= hi:
                ch.stub(net, layer, x, y_pin)
                try:
                    ch.check()
                    return snap(x)
                except ValueError:
                    ch.stubs.pop()
        k += 1
    raise ValueError(f"no free {layer} stub position for {net} in [{lo}, {hi}]")


def _caps_a(cell: gdstk.Cell, cha: Channel, rail_box: Box) -> None:
    """MiM row A under the nfet row: met4 tab -> via3 landing -> met3 stub up to channel A."""
    y_edge = snap(rail_box[1] - LAND - PAD3 / 2 - R.M3_SPACE)
    row = _cap_row(cell, CAPS_A, y_edge, below=True)
    y_land = snap(y_edge + LAND)
    for name, _, net in CAPS_A:
        capm, m4 = row[name]
        x = _free_x(cha, net, "met3", m4[0] + PAD3, m4[2] - PAD3, y_land)
        rect(cell, "met4", (x - STUB4_W / 2, m4[3] - STUB4_W, x + STUB4_W / 2, y_land + PAD3 / 2))
        rect(cell, "via3", (x - R.VIA3 / 2, y_land - R.VIA3 / 2, x + R.VIA3 / 2, y_land + R.VIA3 / 2))
        rect(cell, "met3", (x - PAD3 / 2, y_land - PAD3 / 2, x + PAD3 / 2, y_land + PAD3 / 2))
    cs = row["cs_plate"]
    _free_x(cha, "G1", "met3", cs[0] + PAD3, cs[2] - PAD3, cs[3] - PAD3 / 2)
    _vss_tab(cell, cha, row["plate"], rail_box, up=True)


def _vss_tab(cell: gdstk.Cell, ch: Channel, plate: Box, rail_box: Box, up: bool) -> None:
    """Tie a VSS bottom plate to the met1 rail next to it: met3 tab + via stack on the rail,
    at the first x (from the plate's left end) clear of the channel's stubs."""
    yr = snap((rail_box[1] + rail_box[3]) / 2)
    x = snap(max(plate[0], rail_box[0]) + PAD3)
    while any(abs(s[2] - x) < PAD3 + R.M3_SPACE for s in ch.stubs if s[1] == "met3"):
        x = snap(x + STEP)
    y0, y1 = (plate[3] - PAD3, yr + PAD3 / 2) if up else (yr - PAD3 / 2, plate[1] + PAD3)
    rect(cell, "met3", (x - PAD3 / 2, y0, x + PAD3 / 2, y1))
    via_up(cell, x, yr, "met1")


def _caps_b(cell: gdstk.Cell, chb: Channel, rail_box: Box, y_edge: float) -> None:
    """MiM row B above the pfet row: each top plate drops a met4 stub into channel B."""
    row = _cap_row(cell, CAPS_B, y_edge, below=False)
    for name, _, net in CAPS_B:
        _, m4 = row[name]
        _free_x(chb, net, "met4", m4[0] + PAD3, m4[2] - PAD3, m4[1] + STUB4_W)
    _vss_tab(cell, chb, row["plate"], rail_box, up=False)


def _res_chain(cell: gdstk.Cell, cha: Channel, spec: tuple, x: float, rail_box: Box) -> float:
    """Serpentine of equal segments (heads joined by met2 jumpers over via1); the end heads reach
    channel A (met1 from a top head, met3 from a bottom head; a VSS bottom head drops to the
    rail); each segment's p-tap drops to the rail. Return the x after the chain."""
    name, w, l_tot, n, net_a, net_b = spec
    d = res_xhigh_po(w, snap(l_tot / n), name=f"rms_{name}")
    rb = bbox(d.cell)
    segs = []
    for _ in range(n):
        segs.append(place(cell, d, x - rb[0], rail_box[3] + R.M1_SPACE - rb[1]))
        x = snap(segs[-1]["bbox"][2] + INST_GAP)
        sub = segs[-1]["VSUB"]
        rect(cell, "met1", (sub[0], rail_box[1], sub[2], sub[1]))
    for i in range(n - 1):                 # even i: bottom heads, odd i: top heads
        h = "R0" if i % 2 == 0 else "R1"
        a, b = segs[i][h], segs[i + 1][h]
        y = snap((a[1] + a[3]) / 2)
        xa, xb = snap((a[0] + a[2]) / 2), snap((b[0] + b[2]) / 2)
        for xx in (xa, xb):
            rect(cell, "via", (xx - R.VIA1 / 2, y - R.VIA1 / 2, xx + R.VIA1 / 2, y + R.VIA1 / 2))
        rect(cell, "met2", (xa - PAD3 / 2, y - TRACK_W / 2, xb + PAD3 / 2, y + TRACK_W / 2))
    # the chain starts at the first top head; it ends on a top head for even n, else a bottom one
    ends = [(segs[0]["R1"], net_a), (segs[-1]["R1" if n % 2 == 0 else "R0"], net_b)]
    for head, net in ends:
        hx = snap((head[0] + head[2]) / 2)
        if head[1] > rail_box[3] + rb[3] - rb[1] - R.RES_HEAD_L - R.M1_SPACE:   # a top head
            cha.stub(net, "met1", hx, head[3])
        elif net == "VSS":
            rect(cell, "met1", (head[0], rail_box[1], head[2], head[1]))
        else:
            hy = snap((head[1] + head[3]) / 2)
            via_up(cell, hx, hy, "met1")
            cha.stub(net, "met3", hx, hy)
    return x


def _pnp(cell: gdstk.Cell, cha: Channel, x: float, rail_box: Box) -> float:
    """QE: emitter to VE by met3; base and collector rings joined to the VSS rail by met1."""
    d = pnp_05v5_w3p40l3p40(name="rms_QE")
    b = bbox(d.cell)
    p = place(cell, d, x - b[0], rail_box[3] + R.M1_SPACE - b[1])
    e, base, coll = p["E"], p["B"], p["C"]
    ex, ey = snap((e[0] + e[2]) / 2), snap((e[1] + e[3]) / 2)
    via_up(cell, ex, ey, "met1")
    cha.stub("VE", "met3", ex, ey)
    rect(cell, "met1", (base[0], coll[3], base[0] + PAD3, base[1]))
    rect(cell, "met1", (coll[0], rail_box[1], coll[2], coll[1]))
    return p["bbox"][2]


def _nets(*lists) -> list[str]:
    out = []
    for lst in lists:
        out += [n for n in lst if n not in out]
    return out


def rms_det(name: str = "rms_det", nrow_spec: list | None = None, res_spec: list | None = None) -> Drawn:
    """rms_det layout; pins VDD VSS (met1 rails), PBIAS XIN DET REF REFV (met2), left edge.

    nrow_spec / res_spec replace the lvt row / resistor list (tests plant faults with them)."""
    nrow_spec, res_spec = nrow_spec or NROW, res_spec or RES
    top = gdstk.Cell(name)
    ends = {nrow_spec[0][0]: DUMMY_ROOM, nrow_spec[-1][0]: DUMMY_ROOM}
    nrow = mos_row(top, nrow_spec, False, 0.0, ends)
    rail_box = (0.0, nrow[0][1]["B"][1], 0.0, nrow[0][1]["B"][3])
    x = nrow[-1][1]["bbox"][2] + INST_GAP + DUMMY_ROOM
    pending = Channel(0.0, [])            # stubs recorded before the channel height is known
    for spec in res_spec:
        x = _res_chain(top, pending, spec, x, rail_box)
    x = _pnp(top, pending, x, rail_box)
    a_nets = _nets(row_nets(nrow_spec), [n for r in res_spec for n in r[4:]], ["VE", "VSS"],
                   [c[2] for c in CAPS_A], ["G1"])
    cha = Channel(bbox(top)[3] + CH_MARGIN, a_nets)
    cha.stubs = pending.stubs
    for s, pins in nrow:
        connect_fet(cha, top, pins, dict(D=s[5], G=s[6], S=s[7]), "VSS", up=True)
    for side, (s, pins) in ((-1, nrow[0]), (1, nrow[-1])):
        dummy_poly(top, pins, LVT_L, side)
    vss_n = rail(top, [p["B"] for _, p in nrow] + [(0.0, rail_box[1], x, rail_box[3])], 0.0)
    _caps_a(top, cha, vss_n)
    chb = Channel(cha.y1, _nets(row_nets(PROW), [c[2] for c in CAPS_B], ["VSS"]))
    prow = mos_row(top, PROW, True, chb.y1 + CH_MARGIN + _reach())
    for s, pins in prow:
        connect_fet(chb, top, pins, dict(D=s[5], G=s[6], S=s[7]), "VDD", up=False)
    merge_nwell(top, prow)
    vss_p0 = rail(top, [p["VSUB"] for _, p in prow], 0.0)
    _caps_b(top, chb, vss_p0, snap(max(p["bbox"][3] for _, p in prow) + LAND))
    return _finish(top, name, cha, chb, prow, vss_n)


def _finish(top: gdstk.Cell, name: str, cha: Channel, chb: Channel, prow: list, vss_n: Box) -> Drawn:
    """Rails to the left edge, VSS ties, channels, flatten, pins."""
    x_left = snap(min(bbox(top)[0], 0.0) - LEFT_MARGIN)
    vss_p = rail(top, [p["VSUB"] for _, p in prow], x_left)
    vdd = rail(top, [p["B"] for _, p in prow], x_left)
    vss_n = rect(top, "met1", (x_left, vss_n[1], vss_n[2], vss_n[3]))
    tie_vss(top, cha, chb, vss_n, vss_p)
    tracks = draw_channels(top, cha, chb, x_left)
    finish(top)
    return pins_and_ref(top, name, tracks, {"VDD": vdd, "VSS": vss_n}, PORTS)


def _reach() -> float:
    """Mirrored pfet row: from its n-tap edge to its lowest shape (see ptat_bias._prow_reach)."""
    reach = 0.0
    for s in PROW:
        d = s[1](s[2], s[3], s[4], name=f"rms_{s[0]}")
        reach = max(reach, bbox(d.cell)[3] - d.pins["B"].box[3])
    return snap(reach)


