"""xo_ctrl: enable / boost hand-over / trim gating logic, placed and routed from netlist/xo_ctrl.spice.

One abutted row of lg_inv / lg_nor2 instances (each inverter placed just left of the NOR it feeds),
rails shared by abutment. Above the row every gate pin's met2 strip is extended:
  - a port net's driving strip (the gate output, else its first pin) runs to the top edge (pin);
  - a net whose pins have no other strip between them joins on a met2 jumper just above the row;
  - any other multi-pin net (BOOST) gets its own met3 track with via2 onto each of its strips.
Pins: every signal port on met2 at the top edge; VDD, VSS on the met1 rails (left/right edges).
Reference netlist = xo_ctrl.spice + lg_inv.spice + lg_nor2.spice (comments dropped), the files the
benches simulate.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from whirlo.layout import logic as LG
from whirlo.layout import rules as R
from whirlo.layout.geom import Drawn, grow, label, outline, rect, snap, snap_up
from whirlo.layout.lg_inv import lg_inv
from whirlo.layout.lg_nor2 import lg_nor2
from whirlo.layout.netparse import circuit_text, netlist_path
from whirlo.verify.lvs import subckt_summary

CELL = "xo_ctrl"
GATES = {"lg_inv": lg_inv, "lg_nor2": lg_nor2}
OUTPUT = "Y"                      # gate output pin: drives a port net to the top edge
SUPPLIES = ("VDD", "VSS")
VIA2_PAD_W = snap_up(R.VIA2 + 2 * R.M2_ENC_VIA2)         # via2.4 (across the strip)
VIA2_PAD_H = snap_up(R.VIA2 + 2 * R.M2_ENC_VIA2_1DIR)    # via2.4a (along the strip)
M3_TRACK_H = snap_up(max(R.VIA2 + 2 * R.M3_ENC_VIA2_1DIR, R.M3_MIN_W))   # via2.5, m3.1
M3_END = snap_up(R.VIA2 / 2 + R.M3_ENC_VIA2_1DIR)        # track end beyond the last via centre
PIN_LEN = snap_up(LG.M2_W + R.M2_SPACE)                  # pin segment at the top of a port strip


def instances(path: Path) -> tuple[list[str], list[tuple[str, list[str], str]]]:
    """Ports of xo_ctrl and its instance lines [(name, nets, gate cell)] from the netlist."""
    ports, lines = subckt_summary(path, CELL)
    out = []
    for line in lines:
        words = line.split()
        if words[-1] not in GATES:
            raise ValueError(f"{CELL}: unknown instance {line}")
        out.append((words[0], words[1:-1], words[-1]))
    return ports, out


def place_order(insts: list) -> list:
    """Row order: each NOR in netlist order, preceded by the inverters whose output feeds it."""
    pins = {g: subckt_summary(netlist_path(g), g)[0] for g in GATES}
    out_net = {n: nets[pins[g].index(OUTPUT)] for n, nets, g in insts}
    order = []
    for n, nets, g in insts:
        if g == "lg_nor2":
            order += [i for i in insts if i[2] == "lg_inv" and out_net[i[0]] in nets and i not in order]
            order.append(next(i for i in insts if i[0] == n))
    return order + [i for i in insts if i not in order]


def _row(cell: gdstk.Cell, order: list, drawn: dict) -> tuple[dict, float]:
    """Place the gates side by side; return {net: [(x centre, pin, is_output)]} and row width."""
    x, nets = 0.0, {}
    for name, conn, g in order:
        d = drawn[g]
        cell.add(gdstk.Reference(d.cell, (x, 0.0)))
        for pin, net in zip(subckt_summary(netlist_path(g), g)[0], conn):
            if net not in SUPPLIES:
                box = d.pins[pin].box
                nets.setdefault(net, []).append((snap(x + (box[0] + box[2]) / 2), pin == OUTPUT))
        x = snap(x + d.pins["VSS"].box[2])
    return nets, x


def _met3_track(cell: gdstk.Cell, xs: list[float], y0: float) -> float:
    """met3 track over strips at xs with a via2 on each; return the track's via centre y."""
    yc = snap(y0 + M3_TRACK_H / 2)
    for x in xs:
        rect(cell, "via2", grow((x, yc, x, yc), R.VIA2 / 2))
        rect(cell, "met2", grow((x, yc, x, yc), VIA2_PAD_W / 2, VIA2_PAD_H / 2))
    rect(cell, "met3", (min(xs) - M3_END, yc - M3_TRACK_H / 2, max(xs) + M3_END, yc + M3_TRACK_H / 2))
    return yc


def _route(cell: gdstk.Cell, nets: dict, ports: list[str], y_row: float) -> dict:
    """Jumpers, met3 tracks and strip extensions above the row; return {port: pin box}."""
    all_x = sorted(x for pins in nets.values() for x, _ in pins)
    y_j = snap(y_row + R.M2_SPACE)
    y_t = snap(y_j + LG.M2_W + R.M2_SPACE)
    tops, pins = {}, {}
    for net, members in nets.items():
        xs = sorted(x for x, _ in members)
        if len(xs) > 1 and not any(xs[0] < x < xs[-1] for x in all_x if x not in xs):
            rect(cell, "met2", (xs[0] - LG.M2_W / 2, y_j, xs[-1] + LG.M2_W / 2, y_j + LG.M2_W))
            tops.update({x: y_j + LG.M2_W for x in xs})
        elif len(xs) > 1:
            yc = _met3_track(cell, xs, y_t)
            tops.update({x: yc + VIA2_PAD_H / 2 for x in xs})
            y_t = snap(y_t + M3_TRACK_H + R.M3_SPACE)
    y_top = snap(max(y_t, y_j + LG.M2_W + R.M2_SPACE) + PIN_LEN)
    for net, members in nets.items():
        if net in ports:
            x = next((x for x, out in members if out), members[0][0])
            tops[x] = y_top
            pins[net] = (x - LG.M2_W / 2, y_top - PIN_LEN, x + LG.M2_W / 2, y_top)
    for x, top in tops.items():
        rect(cell, "met2", (x - LG.M2_W / 2, y_row - LG.M2_W, x + LG.M2_W / 2, top))
    return pins


def xo_ctrl(netlist: Path | None = None) -> Drawn:
    """The control logic cell `xo_ctrl` (ports as in the netlist; signals met2, supplies met1)."""
    path = netlist or netlist_path(CELL)
    ports, insts = instances(path)
    drawn = {g: gen() for g, gen in GATES.items()}
    cell = gdstk.Cell(CELL)
    nets, width = _row(cell, place_order(insts), drawn)
    vss, vdd = drawn["lg_inv"].pins["VSS"].box, drawn["lg_inv"].pins["VDD"].box
    boxes = _route(cell, nets, ports, vdd[3])
    missing = [p for p in ports if p not in boxes and p not in SUPPLIES]
    if missing:
        raise ValueError(f"{CELL}: ports not on any gate pin: {missing}")
    pins = {p: label(cell, p, "met2", b) for p, b in boxes.items()}
    for name, rail in (("VSS", vss), ("VDD", vdd)):
        pins[name] = label(cell, name, "met1", rect(cell, "met1", (0.0, rail[1], width, rail[3])))
    # xo_ctrl first: its .subckt line names the cell's ports (the catalog's pin check reads it).
    spice = circuit_text(path) + "".join(circuit_text(netlist_path(g)) for g in GATES)
    outline(cell, (0.0, 0.0, width, vdd[3]))     # the abutment frame of the row
    return Drawn(cell, pins, spice)


