"""lg_inv: static CMOS inverter of the control logic, drawn from netlist/lg_inv.spice (gdstk, um).

Columns: 0 = source (nfet to the VSS rail, pfet to the VDD rail, both in li), gate, 1 = drain (Y).
Pins: A (met2, input pad left of the gate), Y (met2 on the drain column), both strips reaching the
top edge; VDD, VSS (met1 rails, full width). Sizes W, L come from the netlist's XMN / XMP lines.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from whirlo.layout import logic as LG
from whirlo.layout.geom import Drawn, label, outline, snap, snap_up
from whirlo.layout.netparse import circuit_text, mos_devices, netlist_path

CELL = "lg_inv"


def shared_length(devs: list) -> float:
    """Common gate length (um) of devices that share one poly gate; raise if they differ or nf != 1."""
    lengths = {d.l_um for d in devs}
    if len(lengths) != 1 or any(d.nf != 1 for d in devs):
        raise ValueError(f"logic cells need one L and nf=1 per gate: {devs}")
    return lengths.pop()


def pin_top(strip: tuple, fr: LG.Frame) -> tuple:
    """The part of a met2 strip over the VDD rail: the pin shape at the cell's top edge."""
    return (strip[0], fr.vdd[1], strip[2], fr.vdd[3])


def lg_inv(netlist: Path | None = None) -> Drawn:
    """Inverter cell `lg_inv` sized from `netlist` (default netlist/lg_inv.spice). Pins A Y VDD VSS."""
    path = netlist or netlist_path(CELL)
    devs = mos_devices(CELL, path)
    mn, mp = devs["XMN"], devs["XMP"]
    l_um = shared_length([mn, mp])
    LG.check_widths(mn.w_um, mp.w_um)
    x_a, c0 = LG.first_column(l_um)
    c1 = snap(c0 + LG.pitch(l_um))
    width = snap_up(max(c1 + LG.COL_HALF + LG.EDGE_DIFF, c1 + LG.M2_W / 2 + LG.EDGE_M2))
    cell = gdstk.Cell(CELL)
    fr = LG.frame(cell, width)
    nd = LG.diffusion(cell, [c0, c1], fr.y_n1 - mn.w_um, mn.w_um)
    pd = LG.diffusion(cell, [c0, c1], fr.y_p0, mp.w_um)
    LG.column(cell, c0, nd, fr.vss)
    LG.column(cell, c0, pd, fr.vdd)
    LG.column(cell, c1, nd)
    LG.column(cell, c1, pd)
    g = LG.gate(cell, snap(c0 + LG.SD_GAP), l_um, fr)
    a = LG.m2_strip(cell, x_a, LG.input_pad(cell, g, x_a, fr), fr.vdd[3])
    yn, yp = LG.centre_y(nd), LG.centre_y(pd)
    LG.m1_via(cell, c1, yn)
    LG.m1_via(cell, c1, yp)
    y = LG.m2_strip(cell, c1, yn, fr.vdd[3])
    pins = {"A": label(cell, "A", "met2", pin_top(a, fr)), "Y": label(cell, "Y", "met2", pin_top(y, fr)),
            "VDD": label(cell, "VDD", "met1", fr.vdd), "VSS": label(cell, "VSS", "met1", fr.vss)}
    outline(cell, (0.0, 0.0, fr.width, fr.vdd[3]), sub=None)    # abutment frame (substrate: parent)
    return Drawn(cell, pins, circuit_text(path))


