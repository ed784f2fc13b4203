"""Layout of cell xo_chirp (netlist/xo_chirp.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py), the logic gates (lg_inv, lg_inv_ll, lg_nor2_ll) flattened into their
transistors: 80.2 x 138.6 um. The ring's MiMs XC1-XC3 and the hand-over delay's XCD lie in a band of their
own at the bottom edge, nothing under them but met2 tracks (capm.10); nothing else is drawn above met2 (CB
and CT are MOS capacitors).

Bands, bottom to top:
  0: the MiMs XCD XC1 XC2 XC3 (bottom plates on VSS), their top plates on the band's tracks;
  1: the ring: resistors R1-R3, varactors V1-V3 and the ring and phase-buffer nfets under the pfets on
     the switched supply VDDR (a row and nwell of their own, tied to VDDR; the header HR is in band 3);
  2: the pin drivers NA, SH (nfets) and PA (two halves), PBD (pfets) with their predrivers and KN, KP;
  3: the control logic (gates as nfet row under pfet row), the ramp reset NB, the trip inverter TP/TN,
     the timer's reset RT and threshold T3P/T3N, the ramp source PB, PS and the ring header HR;
  4: the ramp resistor RB (RB1..RB4 as one 80-segment serpentine) and the delay RD (RD1 RD2) under the
     timer's four series bias units TU1..TU4;
  5-6: the ramp capacitor CB (ten parts) and the timer capacitor CT (two fingers of 7.5 um), MOS
     capacitors in bottom and mirrored top rows.

Wide nets (em.py): the pin drivers PA, NA (XIN) and PBD (XOUT) conduct only while the chirp runs (<= 25 us
per enable), each in one direction. Their mean (drift) current over the chirp, full-Q start-up of the top
cell with the nominal crystal, is PA 0.64 / 0.70 mA, NA 0.64 / 0.70 mA, PBD 0.34 / 0.40 mA at tt 27 C 1.8 V /
ff -40 C 1.98 V (probe runs of bench/tb_startup_fullq.spice with the drain currents saved); CURRENTS holds
them with ~40 % margin. Their RMS over the chirp (2.2 / 3.6 / 1.3 mA at ff -40 C, peaks 11 / 26 / 7 mA) heats
the lines for those 25 us only and is not held to em.py's drift figure (it would need 3.4-5.6 um lines,
beyond the wide-metal rules the generator draws). SH conducts for ~20 ns at hand-over (2 mA RMS in that
window): no EM load. Steady state: every driver is off.
"""
from __future__ import annotations

from whirlo.layout.block import Band, block
from whirlo.layout.geom import Drawn

CELL = "xo_chirp"
NOR = ("XCH", "XSHG", "XS1", "XS2", "XL1", "XL2", "XVO")     # lg_nor2_ll instances (the rest are inverters)
LOGIC = ("XIE", "XTI", "XCH", "XST", "XI2", "XI3", "XIE1", "XSHG", "XT3I", "XS1", "XS2", "XS3", "XL1", "XL2",
         "XVI", "XVO")
RB = "XRB1+XRB2+XRB3+XRB4@80"
FINGER_MAX = {"XCT": 7.5}         # CT (W = L = 15 um) in two fingers: half the contact strips of three
CURRENTS = {"XPA": 1.0e-3, "XNA": 1.0e-3, "XPBD": 0.6e-3}   # A, mean current over the chirp + margin


def _half(gate: str, kind: str) -> list[str]:
    """The nfets ("N") or pfets ("P") of a flattened logic gate instance."""
    return [f"{gate}/XM{kind}{s}" for s in ("A", "B")] if gate in NOR else [f"{gate}/XM{kind}"]


LOGIC_N = [d for g in LOGIC for d in _half(g, "N")]
LOGIC_P = [d for g in LOGIC for d in _half(g, "P")]
PLAN = [
    Band(caps=["XCD", "XC1", "XC2", "XC3"], cap_x=0.5),
    Band(bottom=["XR1@8", "XR2@8", "XR3@8", "XV1", "XV2", "XV3", "XA1", "XA2", "XB1", "XD1", "XF1/XMN", "XF2N"],
         top=["XA3", "XA4", "XB2", "XD2", "XF1/XMP", "XF2P"]),
    Band(bottom=["XGA1", "XGA2", "XGB1", "XGB2", "XGC1", "XGC2", "XGC5", "XNA", "XSH", "XKN"],
         top=["XGA3", "XGA4", "XGB3", "XGB4", "XGC3", "XGC4", "XGC6", "XKP", "XPA:2", "XPA:2", "XPBD"]),
    Band(bottom=LOGIC_N + ["XNB", "XTN", "XRT", "XT3N"], top=LOGIC_P + ["XT3P", "XTP", "XPB", "XPS", "XHR"]),
    Band(bottom=[RB, "XRD1+XRD2@16"], top=["XTU1", "XTU2", "XTU3", "XTU4"]),
    Band(bottom=["XCB:10", "XCB:10", "XCB:10"], top=["XCB:10", "XCB:10", "XCB:10"]),
    Band(bottom=["XCB:10", "XCB:10", "XCT:2"], top=["XCB:10", "XCB:10", "XCT:2"]),
]


def xo_chirp(name: str = CELL, faults: dict | None = None) -> Drawn:
    """xo_chirp layout; pins XIN XOUT EN PBIAS VALR VALID VDD VSS (met2, left edge)."""
    return block(CELL, PLAN, name, faults, CURRENTS, FINGER_MAX)
