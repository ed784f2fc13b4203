"""Layout of cell xo_boost (netlist/xo_boost.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py): nothing above met2 (the ramp capacitor CR is a MOS capacitor), so the top
level may place the cell under the load bank's MiMs.

Bands, bottom to top:
  0: the boost MB and the cascode MC, each in two halves, in a pfet bottom row (with the mirror
     master MM) and a pfet top row (with SP); the wide nets VDD, nc and XOUT stay in this band's
     channel, so no wide net crosses bands;
  1: CR (nfet_01v8_lvt, 18 fingers of 5 um) in halves, with SN and SG;
  2: the ramp resistor RR (RR1..RR4 as one 68-segment serpentine) under a row of the unit sink MS
     (one fifth);
  3-4: the other four fifths of MS (bottom rows and mirrored nfet top rows).

Wide nets: MB and MC carry the boost current, at most 1.09 mA (bench/tb_boost_dc.spice over the 45
PVT points: fs, 125 C, 1.98 V, the PTAT reference at its highest); its 16 MHz part is the cascode's
output conductance times the XOUT swing, ~90 uS x 0.5 V ~ 45 uA, so the DC figure rules. The layout is
sized for BOOST_I_EM_A (em.py: met1/met2 at 0.65 mA/um, a via1 cut credited with 0.098 mA).
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn
# Helpers of the first generator, kept in mos_array.py; squarer.py imports them from here.
from whirlo.layout.mos_array import (CAP_VIA_CLEAR, chain_segments, device_lines, fingers,  # noqa: F401
                                     mim_plate, reach, res_chain)

CELL = "xo_boost"
BOOST_I_EM_A = 1.1e-3              # design current of MB and MC (>= the 1.09 mA simulated maximum)
CURRENTS = {"XMB": BOOST_I_EM_A, "XMC": BOOST_I_EM_A}
RR = "XRR1+XRR2+XRR3+XRR4@68"
PLAN = [
    Band(bottom=["XMB:2", "XMC:2", "XMM"], top=["XMB:2", "XMC:2", "XSP"]),
    Band(bottom=["XCR:2", "XSN", "XSG"], top=["XCR:2"]),
    Band(bottom=[RR], top=["XMS:5"]),
    Band(bottom=["XMS:5"], top=["XMS:5"]),
    Band(bottom=["XMS:5"], top=["XMS:5"]),
]


def xo_boost(name: str = CELL, faults: dict | None = None) -> Drawn:
    """xo_boost layout; pins XIN XOUT BOOST NBIAS VDD VSS (met2, left edge)."""
    return block(CELL, PLAN, name, faults, CURRENTS)
