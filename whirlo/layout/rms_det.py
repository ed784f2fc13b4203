"""Layout of cell rms_det (netlist/rms_det.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py): 5502 um^2, the four MiMs that stay MiMs (the coupler CS/CP and the replica's
CR2/CQ2) over the devices, every other capacitor a MOS capacitor in the rows.

Bands, bottom to top:
  0: the filter resistors RF1-RF3 and RA, the lvt diodes as a common-centroid row M1 M2 M3 M3 M2 M1
     (halves of W 2.5, one orientation, dummy gates at both ends), the filter bypasses FS1-3, RB, RC,
     the pnp QE and the timer's MR1 MR2 TN1 TN2, under the matched bias units B1 B2 B3 between the
     halves of the pnp bias BE, PB3 PS3 and the timer's BT TP1 TP2; MiMs CS CP CR2 CQ2 in a row over
     the block (caps_over), their plates on band 0's tracks;
  1: the filter capacitors CF1 CF2 CF3 (identical, side by side) and CT under the pre-charge sources
     PB1 PS1 PB2 PS2;
  2: the tap decoupling DS and DV in halves.
Only CS has a signal on its bottom plate (G1, ~0.1 V at 16 MHz); it lies over band 0's left end.
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "rms_det"
PAIR = ["[XM1:2", "XM2:2", "XM3:2", "XM3:2", "XM2:2", "XM1:2]"]
PLAN = [
    Band(bottom=["XRF1@8", "XRF2@8", "XRF3@8", "XRA@8", *PAIR, "XFS1", "XFS2", "XFS3", "XRB@2", "XRC@2",
                 "XQE", "XMR1", "XMR2", "XTN1", "XTN2"],
         top=["XBE:2", "XB1", "XB2", "XB3", "XBE:2", "XPB3", "XPS3", "XBT", "XTP1", "XTP2"],
         caps=["XCS", "XCP", "XCR2", "XCQ2"], cap_x=0.5, caps_over=True),
    Band(bottom=["XCF1", "XCF2", "XCF3", "XCT"], top=["XPB1", "XPS1", "XPB2", "XPS2"]),
    Band(bottom=["XDS:2", "XDS:2"], top=["XDV:2", "XDV:2"]),
]


def rms_det(name: str = CELL, faults: dict | None = None) -> Drawn:
    """rms_det layout; pins VDD VSS PBIAS XIN DET REF REFV (met2, left edge)."""
    return block(CELL, PLAN, name, faults)
