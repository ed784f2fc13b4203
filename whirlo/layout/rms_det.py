"""Layout of cell rms_det (netlist/rms_det.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py): every device under the cell's own MiMs (5789 um^2; 8812 with the MiMs
beside the devices).

Bands, bottom to top:
  0: the filter resistors RF1 RF2 and the lvt diodes as a common-centroid row M1 M2 M3 M3 M2 M1
     (halves of W 2.5, one orientation, dummy gates at both ends), the filter bypasses FS1-3, under
     the matched bias units B1 B2 B3 between the halves of the pnp bias BE; MiMs CS CP CR2 CT;
  1: RF3, the divider RA RB RC and the pnp QE under the pre-charge sources PB1 PS1 PB3 PS3;
     MiMs CQ2 CF1 CF2;
  2: the pre-charge timer (MR1 MR2, the long-L inverter TN1/TP1, TN2/TP2, BT) and PB2 PS2;
     MiMs CF3 DS DV.
Only CS has a signal on its bottom plate (G1, ~0.1 V at 16 MHz); it lies over band 0's left end.
Estimate: at most ~0.5 fF of met3-to-met2/poly overlap to the replica gates (~1.5 pF each), i.e.
<0.1 mV of ripple there and a square-law shift of REF far below 1 uV.
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "rms_det"
PLAN = [
    Band(bottom=["XRF1@8", "XRF2@8", "[XM1:2", "XM2:2", "XM3:2", "XM3:2", "XM2:2", "XM1:2]",
                 "XFS1", "XFS2", "XFS3"],
         top=["XBE:2", "XB1", "XB2", "XB3", "XBE:2"],
         caps=["XCS", "XCP", "XCR2", "XCT"]),
    Band(bottom=["XRF3@8", "XRA@8", "XRB@2", "XRC@2", "XQE"],
         top=["XPB1", "XPS1", "XPB3", "XPS3"],
         caps=["XCQ2", "XCF1", "XCF2"]),
    Band(bottom=["XMR1", "XMR2", "XTN1", "XTN2"],
         top=["XPB2", "XPS2", "XBT", "XTP1", "XTP2"],
         caps=["XCF3", "XDS", "XDV"]),
]


def rms_det(name: str = CELL, faults: dict | None = None) -> Drawn:
    """rms_det layout; pins VDD VSS PBIAS XIN DET REF REFV (met2, left edge)."""
    return block(CELL, PLAN, name, faults)
