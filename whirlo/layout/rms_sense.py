"""Layout of cell rms_sense (netlist/rms_sense.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py): 44 x 43 um. Every device is read from the netlist, so the cell follows
rms_det's sensing half when that is resized (tests/test_layout_rms_sense.py holds the two netlists
equal device by device).

Bands, bottom to top:
  0: the coupler's MiMs CS and CP side by side in a band of their own, nothing under them but the
     band's met2 tracks (capm.10); CS's bottom plate is the sensed node G1;
  1: the filter resistor RF1 (8 segments), the lvt diode M1 and the filter capacitor CF1 (an nfet on
     OUT under a gate on VDD, as in rms_det) in the bottom row, under the bias unit B1.
Nothing but the two MiMs is drawn above met2.
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "rms_sense"
PLAN = [
    Band(caps=["XCS", "XCP"], cap_x=0.5),
    Band(bottom=["XRF1@8", "XM1", "XCF1"], top=["XB1"]),
]


def rms_sense(name: str = CELL, faults: dict | None = None) -> Drawn:
    """rms_sense layout; pins VDD VSS PBIAS IN OUT (met2, left edge)."""
    return block(CELL, PLAN, name, faults)
