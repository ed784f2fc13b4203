"""Layout of cell amp_loop (netlist/amp_loop.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py). The proportional loop has no MiM, so the cell is rows only.

Bands, bottom to top:
  0: R0 (four 1.25 Mohm resistors in series, one serpentine of 80 segments) under the VB source BB;
  1: a row of ten limiter units ML under the OTA pfets (tail T, input pair MA MB side by side),
     the diode MD and the EN pull-up MPU;
  2-3: the other forty ML units in four rows of ten (bottom rows and mirrored nfet top rows);
  4: the OTA mirror M3 M4 (side by side), the replica pair MCB MC (side by side), the EN pull-down
     and the enable inverter's nfet.
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "amp_loop"
PLAN = [
    Band(bottom=["XR0A+XR0B+XR0C+XR0D@80"], top=["XBB"]),
    Band(bottom=["XML:5"], top=["XT", "XMA", "XMB", "XMD", "XMPU", "XIE/XMP"]),
    Band(bottom=["XML:5"], top=["XML:5"]),
    Band(bottom=["XML:5"], top=["XML:5"]),
    Band(bottom=["XM3", "XM4", "XMCB", "XMC", "XMVR", "XIE/XMN"]),
]


def amp_loop(name: str = CELL, faults: dict | None = None) -> Drawn:
    """amp_loop layout; pins VDD VSS EN PBIAS NBIAS DET REF VBP (met2, left edge)."""
    return block(CELL, PLAN, name, faults)


# The first amp_loop generator's row helpers moved to m1_rows.py; squarer.py still imports them
# from here (its owner can switch the import to whirlo.layout.m1_rows).
from whirlo.layout.m1_rows import (JOG_ROOM, m1_stubs, needs_jog, row_at, slide,  # noqa: E402,F401
                                   split_fingers, vss_strap)
