"""Layout of cell valid (netlist/valid.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py), the logic gates flattened into their transistors: 40.5 x 61.1 um, nothing above
met2 (the blanking capacitor CT is a MOS capacitor), so the top may place it under the bank's MiMs (it sits
under plate C2P, whose width less 2 frames.PAD is the most it may be wide).

Bands, bottom to top (narrow and tall, for the plate):
  0, 1: the input pair, each side (W 40 L 2 nf 20) in four quarters of 5 fingers, one quarter of each
     side per row over four rows (PAIR_ROWS, bottom to top): A B / B A h / B A / A B (h = MA2, the
     hysteresis finger, at the end of its row so the quarters' columns line up across the rows). Every
     row holds both sides, and each side has two quarters in a bottom (upright) and two in a top
     (mirrored) row, so A and B share one centroid in x and y and the same orientations; dummy gates
     at both ends of each row;
  2: the stage-1 mirror M3 M4 (W 4 L 16) side by side under the load L and the tail T;
  3: the dummy diode DD, the steering pair SH SL, N2, the timer's reset and inverter nfets, NR's, I2's
     and I3's nfets under the timer inverter's pfet and NR's, I2's and I3's pfets;
  4: CT and the other logic nfets under the blanking source BT1 BT2 and the other logic pfets.
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "valid"
PAIR_ROWS = [["[XMA:4", "XMB:4]"],
             ["[XMB:4", "XMA:4", "XMA2]"],
             ["[XMB:4", "XMA:4]"],
             ["[XMA:4", "XMB:4]"]]
PLAN = [
    Band(bottom=PAIR_ROWS[0], top=PAIR_ROWS[1]),
    Band(bottom=PAIR_ROWS[2], top=PAIR_ROWS[3]),
    Band(bottom=["XM3", "XM4"], top=["XL", "XT"]),
    Band(bottom=["XDD", "XSH", "XSL", "XN2", "XRT", "XTN", "XNR/XMNA", "XNR/XMNB", "XI2/XMN", "XI3/XMN"],
         top=["XTP", "XNR/XMPA", "XNR/XMPB", "XI2/XMP", "XI3/XMP"]),
    Band(bottom=["XCT", "XIE/XMN", "XI1/XMN", "XNR1/XMNA", "XNR1/XMNB", "XIR/XMN"],
         top=["XBT1", "XBT2", "XIE/XMP", "XI1/XMP", "XNR1/XMPA", "XNR1/XMPB", "XIR/XMP"]),
]


def valid(name: str = CELL, faults: dict | None = None) -> Drawn:
    """valid layout; pins VDD VSS EN PBIAS NBIAS DET REFV VALID (met2, left edge)."""
    return block(CELL, PLAN, name, faults)
