"""Layout of cell valid (netlist/valid.spice), drawn by the netlist-driven block generator.

Bands, bottom to top (um):
  0: nfets of the comparator (mirror M3 M4 side by side, the steering pair and the dummy diode, N2)
     under the pfets of stage 1: the input pair as a common-centroid row MA:2 MB:2 MA2 MB:2 MA:2
     (MA2, the hysteresis unit, in the middle), tail T and load L beside it; MiM CT over them;
  1: the blanking timer and the logic gates (flattened into their transistors).
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "valid"
PLAN = [
    Band(bottom=["XM3", "XM4", "XDD", "XSH", "XSL", "XN2", "XRT", "XTN"],
         top=["XT", "[XMA:2", "XMB:2", "XMA2", "XMB:2", "XMA:2]", "XL", "XBT1", "XBT2",
              "XTP"],
         caps=["XCT"]),
    Band(bottom=["XIE/XMN", "XI1/XMN", "XNR1/XMNA", "XNR1/XMNB", "XIR/XMN", "XNR/XMNA", "XNR/XMNB",
                 "XI2/XMN", "XI3/XMN"],
         top=["XIE/XMP", "XI1/XMP", "XNR1/XMPA", "XNR1/XMPB", "XIR/XMP", "XNR/XMPA", "XNR/XMPB",
              "XI2/XMP", "XI3/XMP"]),
]


def valid(name: str = CELL, faults: dict | None = None) -> Drawn:
    """valid layout; pins VDD VSS EN PBIAS NBIAS DET REFV VALID (met2, left edge)."""
    return block(CELL, PLAN, name, faults)
