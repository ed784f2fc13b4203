"""Layout of cell valid (netlist/valid.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py), the logic gates flattened into their transistors.

Bands, bottom to top:
  0: the stage-1 mirror M3 M4 side by side, the dummy diode DD and the steering pair SH SL under the
     input pair's first row A B h B A (quarters of MA and MB, the hysteresis unit MA2 in the middle,
     dummy gates at both ends); MiM CT over them;
  1: N2, the timer's reset and inverter nfets under the input pair's second row B A A B (with the
     first row a two-dimensional common centroid) and half of the tail T;
  2: the logic nfets under the other half of T, the load L, the blanking source BT1 BT2, the timer
     inverter's pfet and the logic pfets.
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "valid"
PLAN = [
    Band(bottom=["XM3", "XM4", "XDD", "XSH", "XSL"],
         top=["[XMA:4", "XMB:4", "XMA2", "XMB:4", "XMA:4]"], caps=["XCT"]),
    Band(bottom=["XN2", "XRT", "XTN"], top=["[XMB:4", "XMA:4", "XMA:4", "XMB:4]", "XT:2"]),
    Band(bottom=["XIE/XMN", "XI1/XMN", "XNR1/XMNA", "XNR1/XMNB", "XIR/XMN", "XNR/XMNA", "XNR/XMNB",
                 "XI2/XMN", "XI3/XMN"],
         top=["XT:2", "XL", "XBT1", "XBT2", "XTP", "XIE/XMP", "XI1/XMP", "XNR1/XMPA", "XNR1/XMPB",
              "XIR/XMP", "XNR/XMPA", "XNR/XMPB", "XI2/XMP", "XI3/XMP"]),
]


def valid(name: str = CELL, faults: dict | None = None) -> Drawn:
    """valid layout; pins VDD VSS EN PBIAS NBIAS DET REFV VALID (met2, left edge)."""
    return block(CELL, PLAN, name, faults)
