"""Layout of cell squarer (netlist/squarer.spice) on the met1-stub channel of amp_loop.py; the three
logic gates stay lg_inv / lg_nor2 instances (hierarchical LVS).

Floorplan (um):
  bottom row : RF as a serpentine of equal res_xhigh_po segments, the replica and stage nfets NR N1
               N2 side by side, the footers FR F1 F2, the driver nfet, then the gates XIE XNG XB1
               (wells apart by nwell.2a; each pin rises in met2 to a via1, pins closer than a stub
               pitch shifted right on staggered levels); body taps and gate rails on one VSS rail;
  channel    : one met2 track per net, reached by met1 stubs only (amp_loop.m1_stubs), the top row
               slid along x until no stubs of different nets meet;
  top row    : PR P1 P2 side by side (one orientation), the headers HR H1 H2, the driver pfet;
  CC         : capm over RF and the replica/stage-1 nfets (nothing above met2 under it); bottom
               plate (met3) = A, reached from A's track (the lowest) by a via stack left of the capm;
               top plate (met4) = XOUT, strapped in met4 to the left edge (pin XOUT).
Ports: EN CLK on met2 track ends, VDD VSS on met1 rail ends, XOUT on met4, all at the left edge.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import catalog
from whirlo.layout import rules as R
from whirlo.layout.m1_rows import s_shift
from whirlo.layout.amp_loop import (m1_stubs, needs_jog, row_at, slide, split_fingers,
                                    JOG_ROOM, vss_strap)
from whirlo.layout.geom import Box, Drawn, bbox, grow, label, rect, snap, snap_up
from whirlo.layout.lg_inv import lg_inv
from whirlo.layout.lg_nor2 import lg_nor2
from whirlo.layout.logic import M2_W
from whirlo.layout.mos import nfet_01v8, pfet_01v8
from whirlo.layout.netparse import circuit_text, netlist_path
from whirlo.layout.ptat_bias import (CH_MARGIN, PAD3, STUB1_W, VIA12_PAD, Channel, finish,
                                     merge_nwell, rail, via_up)
from whirlo.layout.xo_boost import (CAP_VIA_CLEAR, chain_segments, device_lines, fingers,
                                    mim_plate, reach, res_chain)

CELL = "squarer"
RES_SEG_MAX_UM = 10.0             # RF segment limit: the serpentine fits under the 15 um cap
GATE_GAP = snap_up(R.NWELL_SPACE)  # gate cells' wells kept apart (nwell.2a; bbox holds the overhang)
PIN_PITCH = snap_up(STUB1_W + R.M1_SPACE)                 # met1 stubs side by side (m1.2)
VIA_H = R.VIA1 / 2 + R.M2_ENC_VIA1_1DIR                   # met2 half-height around a via1 (m2.5)
PIN_LEVEL = snap_up(2 * VIA_H + R.M2_SPACE)               # staggered jog levels (m2.2)
PIN_DY = snap_up(R.M1_SPACE + STUB1_W / 2)                # first via above a gate's VDD rail (m1.2)
XOUT_W_UM = 1.0                   # XOUT strap (met4): ~25 fF load, width for a low-R landing
NROW = ["XNR", "XN1", "XN2", "XFR", "XF1", "XF2", "XB2N"]
PROW = ["XPR", "XP1", "XP2", "XHR", "XH1", "XH2", "XB2P"]
GATES = {"XIE": (lg_inv, "A Y"), "XNG": (lg_nor2, "A B Y"), "XB1": (lg_inv, "A Y")}


def _specs(devs: dict, faults: dict) -> tuple[list, list]:
    """Bottom and top row specs (inst, gen, finger W, L, fingers, D, G, S) from the netlist;
    faults {inst: finger W um} draws a device at another width (planted LVS fault)."""
    def spec(inst, gen):
        d = devs[inst]
        fw, n = fingers(d)
        fw, n = split_fingers(gen, fw, d["l"], n)
        return (inst, gen, faults.get(inst, fw), d["l"], n, *d["nodes"][:3])
    return [spec(k, nfet_01v8) for k in NROW], [spec(k, pfet_01v8) for k in PROW]


def _gates(top: gdstk.Cell, ch: Channel, devs: dict, x: float, rail_box: Box) -> tuple:
    """Place the logic gates from x on the VSS rail, GATE_GAP apart; each signal pin rises in met2
    to a via1 and a met1 stub (pins closer than PIN_PITCH are shifted right, the rightmost on the
    lowest level so that no jog crosses a neighbour's strip); the VDD rails are joined in met1 and
    rise by one stub. Return (references [(cell, origin)], x after)."""
    refs, vdd = [], []
    cells = {gen: gen() for gen, _ in GATES.values()}     # one cell per gate type (unique names)
    for inst, (gen, ports) in GATES.items():
        d = cells[gen]
        gb, vss = bbox(d.cell), d.pins["VSS"].box
        ox, oy = snap(x - gb[0]), snap(rail_box[1] - vss[1])
        refs.append((d.cell, (ox, oy)))
        nets = dict(zip(ports.split(), devs[inst]["nodes"]))
        top_y = oy + d.pins["VDD"].box[3]
        sig = sorted(((d.pins[p].box, nets[p]) for p in nets), key=lambda t: t[0][0])
        xv = []
        for b, _ in sig:
            xc = snap(ox + (b[0] + b[2]) / 2)
            xv.append(snap(max(xc, xv[-1] + PIN_PITCH)) if xv else xc)
        for k, ((b, net), xk) in enumerate(zip(sig, xv)):
            xc = snap(ox + (b[0] + b[2]) / 2)
            yv = snap(top_y + PIN_DY + (len(sig) - 1 - k) * PIN_LEVEL)
            rect(top, "met2", (ox + b[0], top_y - R.GRID, ox + b[2], yv + VIA_H))
            if xk != xc:
                rect(top, "met2", (xc - M2_W / 2, yv - VIA_H, xk + VIA_H, yv + VIA_H))
            rect(top, "via", grow((xk, yv, xk, yv), R.VIA1 / 2))
            ch.stub(net, "met1", xk, yv)
        v = d.pins["VDD"].box
        vdd.append((ox + v[0], oy + v[1], ox + v[2], oy + v[3]))
        x_last = max(xv)
        x = snap(ox + gb[2] + GATE_GAP)
    xs = snap(max(vdd[-1][2] + R.M1_SPACE + STUB1_W / 2, x_last + PIN_PITCH))
    rect(top, "met1", (vdd[0][0], vdd[0][1], xs + STUB1_W / 2, vdd[0][3]))
    ch.stub("VDD", "met1", xs, snap((vdd[0][1] + vdd[0][3]) / 2))
    return refs, snap(xs + STUB1_W / 2 + GATE_GAP)


def _nets(nrow: list, prow: list, bottom_extra: list) -> list:
    """Track order: A lowest (the cap's bottom plate lands on it), then nets of the bottom row only,
    nets of both rows, nets of the top row only (stubs from the two sides meet only on shared
    nets), VDD among the shared ones."""
    def nets(rows):
        return list(dict.fromkeys(n for s in rows for n in s[5:8]))
    nb = [n for n in nets(nrow) + bottom_extra + ["VDD"] if n != "VSS"]
    nt = [n for n in nets(prow) + ["VDD"] if n != "VSS"]
    order = ["A"] + [n for n in nb if n not in nt] + [n for n in nb if n in nt] + \
            [n for n in nt if n not in nb]
    return list(dict.fromkeys(order))


def squarer(name: str = CELL, faults: dict | None = None, drop: tuple = ()) -> Drawn:
    """squarer layout (module docstring). faults {inst: finger W um}: planted wrong width;
    drop (inst, terminal): leave that MOS terminal unrouted (planted missing connection).
    Reference = netlist/squarer.spice + lg_inv + lg_nor2."""
    devs = device_lines(CELL)
    nrow_s, prow_s = _specs(devs, faults or {})
    drop = tuple(drop)
    top = gdstk.Cell(name)
    side = devs["XCC"]["w"]
    if abs(devs["XCC"]["l"] - side) > 1e-9:
        raise ValueError("CC is drawn square")
    x_a = snap(VIA12_PAD / 2)                       # A's via stack, capm.11 left of the capm
    cap_x = snap_up(x_a + PAD3 / 2 + R.CAPM_M3_SPACE)
    rf = devs["XRF"]
    n, seg = chain_segments(rf["l"], RES_SEG_MAX_UM)
    w_res = float(rf["model"].rsplit("_", 1)[1].replace("p", "."))
    probe = row_at(gdstk.Cell("probe"), nrow_s[:1], False, 0.0, 0.0, {})
    rail_box = (0.0, probe[0][1]["B"][1], 0.0, probe[0][1]["B"][3])
    pending = Channel(0.0, [])
    x, _ = res_chain(top, pending, f"{name}_RF", w_res, seg, n, tuple(rf["nodes"][:2]), cap_x,
                     rail_box)
    room = {s[0]: JOG_ROOM for s in nrow_s + prow_s if needs_jog(s)}
    for row, body in ((nrow_s, "VSS"), (prow_s, "VDD")):   # source stubs left of a short gate bar
        for prev, s in zip(row, row[1:]):
            room[prev[0]] = room.get(prev[0], 0.0) + s_shift(s, body)
    nrow = row_at(top, nrow_s, False, 0.0, x, room)
    rail_box = nrow[0][1]["B"]
    for s, pins in nrow:
        m1_stubs(pending, top, s, pins, "VSS", True, skip=drop[1] if drop[:1] == (s[0],) else "")
    refs, _ = _gates(top, pending, devs, nrow[-1][1]["bbox"][2] + GATE_GAP, rail_box)
    gate_nets = [n for k in GATES for n in devs[k]["nodes"][:3] if n not in ("VDD", "VSS")]
    ch = Channel(bbox(top)[3] + CH_MARGIN, _nets(nrow_s, prow_s, list(rf["nodes"][:2]) + gate_nets))
    ch.stubs = pending.stubs
    drawn = [s[1](s[2], s[3], s[4], name=f"{name}_{s[0]}") for s in prow_s]
    y_tap = ch.y1 + CH_MARGIN + reach(drawn)
    x_top = slide(ch, prow_s, y_tap, cap_x, room, extra=_vdd_stub)
    prow = row_at(top, prow_s, True, y_tap, x_top, room)
    for s, pins in prow:
        m1_stubs(ch, top, s, pins, "VDD", False, skip=drop[1] if drop[:1] == (s[0],) else "")
    _vdd_stub(ch, prow)
    merge_nwell(top, prow)
    return _finish(top, name, ch, nrow, prow, refs, (x_a, cap_x, side))


def _vdd_stub(ch: Channel, prow: list) -> None:
    """VDD stub from the top row's n-tap rail down to the VDD track, left of the first device."""
    b, box = prow[0][1]["B"], prow[0][1]["bbox"]
    ch.stub("VDD", "met1", snap(box[0] - STUB1_W / 2), snap((b[1] + b[3]) / 2))


def _finish(top: gdstk.Cell, name: str, ch: Channel, nrow: list, prow: list, refs: list,
            frame: tuple) -> Drawn:
    """Channel, rails, VSS strap, CC with its plate connections, flatten, gate instances, pins."""
    x_a, cap_x, side = frame
    y_dev = bbox(top)[1]
    x_left = 0.0
    tracks = ch.draw(top, x_left)
    vss_n = rail(top, [p["B"] for _, p in nrow], x_left)
    vdd = rail(top, [p["B"] for _, p in prow], x_left)
    vss_p = rail(top, [p["VSUB"] for _, p in prow], x_left)
    vss_strap(top, tracks, vss_n, vss_p)
    ya = ch.y["A"]
    cap_y = snap(max(y_dev, ya + PAD3 / 2 + R.M3_SPACE - side))
    capm, m4, m3 = mim_plate(top, cap_x, cap_y, side)
    if ya + PAD3 / 2 > m3[3] - 1e-6:
        raise ValueError("A's track lies above CC's bottom plate")
    if cap_x - (x_a + R.VIA2 / 2) < CAP_VIA_CLEAR:
        raise ValueError("A's via stack too close to the capm")
    via_up(top, x_a, ya, "met2", "met3")
    rect(top, "met3", (x_a - PAD3 / 2, ya - PAD3 / 2, m3[0] + R.GRID, ya + PAD3 / 2))
    yx = snap((capm[1] + capm[3]) / 2)
    xo = rect(top, "met4", (x_left, yx - XOUT_W_UM / 2, m4[0] + XOUT_W_UM, yx + XOUT_W_UM / 2))
    finish(top)
    for c, origin in refs:
        top.add(gdstk.Reference(c, origin))
    pins = {"VSS": label(top, "VSS", "met1", (x_left, vss_n[1], x_left + VIA12_PAD, vss_n[3])),
            "VDD": label(top, "VDD", "met1", (x_left, vdd[1], x_left + VIA12_PAD, vdd[3])),
            "XOUT": label(top, "XOUT", "met4", (x_left, xo[1], x_left + XOUT_W_UM, xo[3]))}
    for n in ("EN", "CLK"):
        t = tracks[n]
        pins[n] = label(top, n, "met2", (t[0], t[1], t[0] + VIA12_PAD, t[3]))
    spice = "".join(circuit_text(netlist_path(c)) for c in (CELL, "lg_inv", "lg_nor2"))
    return Drawn(top, pins, spice)



