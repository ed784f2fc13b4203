"""Layout of cell rms_det (netlist/rms_det.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py): 73 x 99 um. The six MiMs (the coupler CS CP, the replica's CR2 CQ2 and the tap
decoupling DS DV) lie side by side in two bands of their own at the bottom edge, with nothing under
them but met2 tracks (capm.10: no device, li1 or met1 straddles a plate); the filters CF1-3 and the timer
CT are MOS capacitors in the rows above.

Bands, bottom to top:
  0-1: MiMs CS CP DS and CR2 CQ2 DV; their plates land on the band's own met2 tracks;
  2: the filter resistors RF1-RF3 and RA, RB, RC, the pnp QE, the lvt diodes as a common-centroid row
     M1 M2 M3 M3 M2 M1 (halves of W 2.5, one orientation, dummy gates at both ends), the filter
     bypasses FS1-3, under the pnp bias BE in halves around the matched bias units B1 B2 B3;
  3: CF1 CF2 and the timer's TN1 TN2 under PB1, the pre-charge switches PS1-3 and the timer's BT TP1 TP2;
  4: CF3, CT and the timer's MR1 MR2 under PB2 PB3.
Only CS has a signal on its bottom plate (G1, ~0.1 V at 16 MHz).
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "rms_det"
PAIR = ["[XM1:2", "XM2:2", "XM3:2", "XM3:2", "XM2:2", "XM1:2]"]
PLAN = [
    Band(caps=["XCS", "XCP", "XDS"], cap_x=0.5),
    Band(caps=["XCR2", "XCQ2", "XDV"], cap_x=0.5),
    Band(bottom=["XRF1@8", "XRF2@8", "XRF3@8", "XRA@8", "XRB@2", "XRC@2", "XQE", *PAIR, "XFS1", "XFS2",
                 "XFS3"],
         top=["XBE:2", "XB1", "XB2", "XB3", "XBE:2"]),
    Band(bottom=["XCF1", "XCF2", "XTN1", "XTN2"], top=["XPB1", "XPS1", "XPS2", "XPS3", "XBT", "XTP1", "XTP2"]),
    Band(bottom=["XCF3", "XCT", "XMR1", "XMR2"], top=["XPB2", "XPB3"]),
]


def rms_det(name: str = CELL, faults: dict | None = None) -> Drawn:
    """rms_det layout; pins VDD VSS PBIAS XIN DET REF REFV (met2, left edge)."""
    return block(CELL, PLAN, name, faults)
