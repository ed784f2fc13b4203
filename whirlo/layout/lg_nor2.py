"""lg_nor2: static CMOS two-input NOR of the control logic, from netlist/lg_nor2.spice (gdstk, um).

Columns 0, 1, 2 with gate A between 0 and 1 and gate B between 1 and 2:
  nfets (parallel): column 1 = VSS (li to the rail), columns 0 and 2 = Y (met1 strap over column 1);
  pfets (series):   column 0 = VDD (li to the rail), column 1 = the inner node (no contact), 2 = Y.
Y leaves on a met2 strip over column 1 (via onto both straps), A on a pad left of gate A, B on a pad
right of gate B. Pins: A B Y (met2 to the top edge), VDD VSS (met1 rails).
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from whirlo.layout import logic as LG
from whirlo.layout.geom import Drawn, label, outline, rect, snap, snap_up
from whirlo.layout.lg_inv import pin_top, shared_length
from whirlo.layout.netparse import circuit_text, mos_devices, netlist_path

CELL = "lg_nor2"


def _one_width(devs: list) -> float:
    """Devices sharing one diffusion must have one width (um)."""
    widths = {d.w_um for d in devs}
    if len(widths) != 1:
        raise ValueError(f"{CELL}: devices on one diffusion need one W: {devs}")
    return widths.pop()


def _strap(cell: gdstk.Cell, x0: float, x1: float, yc: float) -> None:
    """met1 strap between two column pads centred at x0 and x1 (um), height of a pad."""
    rect(cell, "met1", (x0 - LG.M1_PAD_W / 2, yc - LG.M1_PAD_H / 2, x1 + LG.M1_PAD_W / 2,
                        yc + LG.M1_PAD_H / 2))


def lg_nor2(netlist: Path | None = None) -> Drawn:
    """NOR2 cell `lg_nor2` sized from `netlist` (default netlist/lg_nor2.spice). Pins A B Y VDD VSS."""
    path = netlist or netlist_path(CELL)
    devs = mos_devices(CELL, path)
    ns, ps = [devs["XMNA"], devs["XMNB"]], [devs["XMPA"], devs["XMPB"]]
    l_um = shared_length(ns + ps)
    wn, wp = _one_width(ns), _one_width(ps)
    LG.check_widths(wn, wp)
    x_a, c0 = LG.first_column(l_um)
    c1, c2 = snap(c0 + LG.pitch(l_um)), snap(c0 + 2 * LG.pitch(l_um))
    x_b = snap_up(max(c2, c1 + LG.TRACK_MIN))
    width = snap_up(max(c2 + LG.COL_HALF + LG.EDGE_DIFF, x_b + LG.PAD_HALF_X + LG.EDGE_POLY,
                        x_b + LG.M2_W / 2 + LG.EDGE_M2))
    cell = gdstk.Cell(CELL)
    fr = LG.frame(cell, width)
    nd = LG.diffusion(cell, [c0, c1, c2], fr.y_n1 - wn, wn)
    pd = LG.diffusion(cell, [c0, c1, c2], fr.y_p0, wp)
    for xc in (c0, c2):
        LG.column(cell, xc, nd)
    LG.column(cell, c1, nd, fr.vss)
    LG.column(cell, c0, pd, fr.vdd)
    LG.column(cell, c2, pd)
    ga = LG.gate(cell, snap(c0 + LG.SD_GAP), l_um, fr)
    gb = LG.gate(cell, snap(c1 + LG.SD_GAP), l_um, fr)
    a = LG.m2_strip(cell, x_a, LG.input_pad(cell, ga, x_a, fr), fr.vdd[3])
    b = LG.m2_strip(cell, x_b, LG.input_pad(cell, gb, x_b, fr), fr.vdd[3])
    yn, yp = LG.centre_y(nd), LG.centre_y(pd)
    LG.m1_via(cell, c0, yn, via=False)
    LG.m1_via(cell, c2, yn, via=False)
    LG.m1_via(cell, c1, yn, mcon=False)         # column 1 of the nfets is VSS: no mcon under Y
    _strap(cell, c0, c2, yn)
    LG.m1_via(cell, c2, yp, via=False)
    LG.m1_via(cell, c1, yp, mcon=False)         # pfet column 1 has no contact
    _strap(cell, c1, c2, yp)
    y = LG.m2_strip(cell, c1, yn, fr.vdd[3])
    pins = {"A": label(cell, "A", "met2", pin_top(a, fr)), "B": label(cell, "B", "met2", pin_top(b, fr)),
            "Y": label(cell, "Y", "met2", pin_top(y, fr)),
            "VDD": label(cell, "VDD", "met1", fr.vdd), "VSS": label(cell, "VSS", "met1", fr.vss)}
    outline(cell, (0.0, 0.0, fr.width, fr.vdd[3]), sub=None)    # abutment frame (substrate: parent)
    return Drawn(cell, pins, circuit_text(path))


