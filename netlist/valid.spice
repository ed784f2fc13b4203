* valid: clock-valid comparator with hysteresis on the detector output (one cell).
*
* Ports: VDD VSS, EN (high = run), PBIAS / NBIAS (ptat_bias unit mirror gates, ~0.2 uA per unit),
*   DET  filtered sensing detector output (falls as the XIN amplitude grows, rms_det.spice),
*   REFV valid replica output (DET = REFV at ~0.34 Vpp at XIN),
*   VALID logic output (VDD/VSS): high while DET < REFV; low at once when EN is low (NOR with ENB),
*         goes to xo_ctrl DETOK.
* Stage 1: PMOS pair (inputs ~0.3-0.5 V, so PMOS input keeps the tail in saturation) with tail of 4 units;
* DET on the mirror-diode side, so DET < REFV pulls O1 low. Stage 2: nfet with a 1-unit PMOS load, O2 high
* when O1 low. Hysteresis: while VALID is high a ~0.4-unit sink (MH, gated by MHS; ~1/10 of the tail)
* pulls extra current at O1, so DET must rise ~2*nUT*atanh(0.1) ~ 7 mV above REFV (a smaller amplitude) before VALID falls again;
* this keeps the flag from chattering on detector ripple near the threshold.
.subckt valid VDD VSS EN PBIAS NBIAS DET REFV VALID
XIE EN ENB VDD VSS lg_inv
* stage 1
XT TL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=4
XMA D1 DET TL VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XMB O1 REFV TL VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM4 O1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* hysteresis sink (1 unit) switched by the output
XMH O1 NBIAS HS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=1
XMHS HS VB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* stage 2
XL O2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XN2 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=1
* O2 is a slow current-limited edge: two inverters square it; NOR with ENB gives the EN reset
XI1 O2 O3 VDD VSS lg_inv
XNR O3 ENB VALID VDD VSS lg_nor2
XI2 VALID VB0 VDD VSS lg_inv
XI3 VB0 VB VDD VSS lg_inv
.ends valid
