"""Layout of cell valid (netlist/valid.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py), the logic gates flattened into their transistors.

Bands, bottom to top:
  0: the stage-1 mirror M3 M4 side by side, the dummy diode DD and the steering pair SH SL under the
     input pair as one common-centroid row of quarters, A B h B A | B A A B (h = MA2, the hysteresis
     unit; dummy gates at both ends of each group);
  1: N2, the timer's reset and inverter nfets and the logic nfets under the logic pfets, the timer
     inverter's pfet, the blanking source BT1 BT2, the load L and the tail T; the blanking capacitor CT
     (a MOS capacitor) among the nfets. The cell draws nothing above met2.
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "valid"
PAIR = ["[XMA:4", "XMB:4", "XMA2", "XMB:4", "XMA:4]", "[XMB:4", "XMA:4", "XMA:4", "XMB:4]"]
PLAN = [
    Band(bottom=["XM3", "XM4", "XDD", "XSH", "XSL"], top=PAIR),
    Band(bottom=["XN2", "XRT", "XTN", "XCT", "XIE/XMN", "XI1/XMN", "XNR1/XMNA", "XNR1/XMNB", "XIR/XMN",
                 "XNR/XMNA", "XNR/XMNB", "XI2/XMN", "XI3/XMN"],
         top=["XIE/XMP", "XI1/XMP", "XNR1/XMPA", "XNR1/XMPB", "XIR/XMP", "XNR/XMPA", "XNR/XMPB",
              "XI2/XMP", "XI3/XMP", "XTP", "XBT1", "XBT2", "XL", "XT"]),
]


def valid(name: str = CELL, faults: dict | None = None) -> Drawn:
    """valid layout; pins VDD VSS EN PBIAS NBIAS DET REFV VALID (met2, left edge)."""
    return block(CELL, PLAN, name, faults)
