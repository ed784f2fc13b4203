"""Layout of cell xo_boost (netlist/xo_boost.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py): nothing above met2 but the cell's own ramp MiM CR, which lies over the
devices, so the top level may also place the cell under the cap bank.

Bands, bottom to top:
  0: the boost MB and the cascode MC, each in two halves, in a pfet bottom row (with the mirror
     master MM) and a pfet top row (with SP); the wide nets VDD, nc and XOUT stay in this band's
     channel, so no wide net crosses bands;
  1: the ramp resistor RR (RR1..RR4 as one 68-segment serpentine) with SN, SG under a row of the
     unit sink MS (one fifth);
  2-3: the other four fifths of MS (bottom rows and mirrored nfet top rows).
CR (40 x 40 um) lies over bands 0-2; its plates land on band 0's gb and VDD tracks.

Wide nets: MB and MC carry the boost current, at most 1.09 mA (bench/tb_boost_dc.spice over the 45
PVT points: fs, 125 C, 1.98 V, the PTAT reference at its highest); its 16 MHz part is the cascode's
output conductance times the XOUT swing, ~90 uS x 0.5 V ~ 45 uA, so the DC figure rules. The layout is
sized for BOOST_I_EM_A (em.py: met1/met2 at 0.65 mA/um, a via1 cut credited with 0.098 mA).
Coupling into gb: CR's bottom plate (gb, met3) lies over band 0's XOUT track (met2, ~1.7 um x 40 um,
~0.05 fF/um^2 -> ~3 fF) against ~4.6 pF on gb: ~0.07 % of the XOUT swing, ~4 uA of boost current
modulation, negligible against 0.82 mA.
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
CAP_X = 0.5                        # CR from x = 0.5 um: inside the devices' outline (rows start ~0.1 um in)
RR = "XRR1+XRR2+XRR3+XRR4@68"
PLAN = [
    Band(bottom=["XMB:2", "XMC:2", "XMM"], top=["XMB:2", "XMC:2", "XSP"], caps=["XCR"],
         cap_x=CAP_X, caps_over=True),
    Band(bottom=[RR, "XSN", "XSG"], top=["XMS:5"]),
    Band(bottom=["XMS:5"], top=["XMS:5"]),
    Band(bottom=["XMS:5"], top=["XMS:5"]),
]


def xo_boost(name: str = CELL, faults: dict | None = None) -> Drawn:
    """xo_boost layout; pins XIN XOUT BOOST NBIAS VDD VSS (met2, left edge)."""
    return block(CELL, PLAN, name, faults, CURRENTS)
