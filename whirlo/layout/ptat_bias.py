"""Layout of cell ptat_bias (netlist/ptat_bias.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py) in one band (1169 um^2; 2153 with the first row/channel generator).

  bottom row : the PTAT core N2 N1 N2 (N2's halves of 4 fingers cut in two, W 4, around N1, the
               1:8 ratio in common centroid, dummy gates at both ends), R1, the enable switch F,
               the NBIAS diode N3, the start-up detector (MW MSX Y3 Y4 MS3) and the pull-downs;
  top row    : the mirror P1 P2 side by side, then the enable inverter, PD1, P3, PS, Y1 Y2.
Only li, met1 and met2 are used: the cell may sit under a MiM array at the top level.

The row/channel helpers that lived here moved to route_rows.py; they are re-exported for
squarer.py, which imports them from this module.
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn
from whirlo.layout.route_rows import (CH_MARGIN, PAD3, STUB1_W, VIA12_PAD, Channel,  # noqa: F401
                                      finish, merge_nwell, rail, via_up)

CELL = "ptat_bias"
PLAN = [
    Band(bottom=["[XN2:2", "XN1", "XN2:2]", "XR1@2", "XF", "XN3", "XMW", "XMSX", "XY3", "XY4", "XMS3",
                 "XPD2", "XPD3", "XIN"],
         top=["XP1", "XP2", "XIP", "XPD1", "XP3", "XPS", "XY1", "XY2"]),
]


def ptat_bias(name: str = CELL, faults: dict | None = None) -> Drawn:
    """ptat_bias layout; pins VDD VSS EN PBIAS NBIAS (met2, left edge)."""
    return block(CELL, PLAN, name, faults)
