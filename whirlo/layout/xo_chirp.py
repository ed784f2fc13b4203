"""Layout of cell xo_chirp (netlist/xo_chirp.spice), drawn by the netlist-driven block generator
(whirlo/layout/block.py), the logic gates (lg_inv, lg_inv_ll, lg_nor2_ll) flattened into their
transistors: 77.5 x 123.7 um. The ring's MiMs XC1-XC3 sit right of the ring's rows and the hand-over
delay's XCD right of the drivers' rows (the bands' white space), nothing under them but their band's met2
tracks (capm.10; block.py refuses caps whose cap_x reaches the rows); nothing else is drawn above met2 (CB
and CT are MOS capacitors).

Bands, bottom to top:
  0: the ring: resistors R1-R3, varactors V1-V3 and the ring and phase-buffer nfets under the pfets on
     the switched supply VDDR (a row and nwell of their own, tied to VDDR; the header HR is in band 3);
     right of them the MiMs XC1 XC2 XC3 (bottom plates on VSS);
  1: the pin drivers NA, SH (nfets) and PA (two halves), PBD (pfets) with their predrivers and KN, KP;
     right of them XCD (bottom plate on VSS);
  2: the control logic (gates as nfet row under pfet row), the ramp reset NB, the trip inverter TP/TN and
     the ramp source PB;
  3: the ramp resistor RB (RB1..RB4 as one 80-segment serpentine), the delay RD (RD1 RD2), the timer's
     reset RT and threshold T3N under the timer's four series bias units TU1..TU4, T3P, PS and the ring
     header HR;
  4-5: the ramp capacitor CB (ten parts) and the timer capacitor CT (two fingers of 7.5 um), MOS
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
RING_CAPS_X = 42.5                # um: the ring's MiMs right of its rows (41.61 um + CAP_HALO, block.py checks)
DELAY_CAP_X = 54.5                # um: XCD right of the drivers' rows (53.65 um + CAP_HALO)
PLAN = [
    Band(bottom=["XR1@8", "XR2@8", "XR3@8", "XV1", "XV2", "XV3", "XA1", "XA2", "XB1", "XD1", "XF1/XMN", "XF2N"],
         top=["XA3", "XA4", "XB2", "XD2", "XF1/XMP", "XF2P"], caps=["XC1", "XC2", "XC3"], cap_x=RING_CAPS_X),
    Band(bottom=["XGA1", "XGA2", "XGB1", "XGB2", "XGC1", "XGC2", "XGC5", "XNA", "XSH", "XKN"],
         top=["XGA3", "XGA4", "XGB3", "XGB4", "XGC3", "XGC4", "XGC6", "XKP", "XPA:2", "XPA:2", "XPBD"],
         caps=["XCD"], cap_x=DELAY_CAP_X),
    Band(bottom=LOGIC_N + ["XNB", "XTN"], top=LOGIC_P + ["XTP", "XPB"]),
    Band(bottom=[RB, "XRD1+XRD2@16", "XRT", "XT3N"], top=["XTU1", "XTU2", "XTU3", "XTU4", "XT3P", "XPS", "XHR"]),
    Band(bottom=["XCB:10", "XCB:10", "XCB:10"], top=["XCB:10", "XCB:10", "XCB:10"]),
    Band(bottom=["XCB:10", "XCB:10", "XCT:2"], top=["XCB:10", "XCB:10", "XCT:2"]),
]


def xo_chirp(name: str = CELL, faults: dict | None = None) -> Drawn:
    """xo_chirp layout; pins XIN XOUT EN PBIAS VALR VALID VDD VSS (met2, left edge)."""
    return block(CELL, PLAN, name, faults, CURRENTS, FINGER_MAX)
