"""Layout of cell valid (netlist/valid.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py), the logic gates flattened into their transistors: 45.5 x 36 um, nothing above
met2 (the blanking capacitor CT is a MOS capacitor), so the top may place it under the bank's MiMs.

Bands, bottom to top:
  0: the input pair as two rows of quarters facing one channel, each row common-centroid on its own:
     B A A B (pfet bottom row) under A B h B A (h = MA2, the hysteresis unit); dummy gates at both
     ends of each row;
  1: the stage-1 mirror M3 M4, the dummy diode DD, the steering pair SH SL, N2, the timer's reset and
     inverter nfets and NR's nfets under the load L, the tail T, the timer inverter's pfet and the
     blanking source BT1 BT2;
  2: CT and the other logic nfets under the logic pfets.
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "valid"
PAIR_TOP = ["[XMA:4", "XMB:4", "XMA2", "XMB:4", "XMA:4]"]
PAIR_BOTTOM = ["[XMB:4", "XMA:4", "XMA:4", "XMB:4]"]
PLAN = [
    Band(bottom=PAIR_BOTTOM, top=PAIR_TOP),
    Band(bottom=["XM3", "XM4", "XDD", "XSH", "XSL", "XN2", "XRT", "XTN", "XNR/XMNA", "XNR/XMNB"],
         top=["XL", "XT", "XTP", "XBT1", "XBT2"]),
    Band(bottom=["XCT", "XIE/XMN", "XI1/XMN", "XNR1/XMNA", "XNR1/XMNB", "XIR/XMN", "XI2/XMN", "XI3/XMN"],
         top=["XIE/XMP", "XI1/XMP", "XNR1/XMPA", "XNR1/XMPB", "XIR/XMP", "XNR/XMPA", "XNR/XMPB",
              "XI2/XMP", "XI3/XMP"]),
]


def valid(name: str = CELL, faults: dict | None = None) -> Drawn:
    """valid layout; pins VDD VSS EN PBIAS NBIAS DET REFV VALID (met2, left edge)."""
    return block(CELL, PLAN, name, faults)
