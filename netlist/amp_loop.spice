* amp_loop: amplitude error amplifier, detector-minus-replica -> core PMOS gate VBP (one cell).
*
* Ports: VDD VSS, EN (high = run), PBIAS / NBIAS (ptat_bias unit mirror gates, ~0.2 uA per unit),
*   DET  filtered sensing detector output (falls as the XIN amplitude grows),
*   REF  regulation replica output (DET = REF at ~0.59 Vpp at XIN),
*   VBP  output: gate of xo_core's MP (pfet_01v8 W=48 L=0.3 nf=8). MD here is one finger-pair of it
*        (W=3 L=0.3), so I(core) = 16 * I(MD).
* OTA: PMOS pair, tail 2 units; DET on the mirror-diode side, so DET < REF (amplitude too large) pulls
* the integrator node VC down. VC (CI 10 pF + RZ 200 kohm zero for loop phase margin) drives MC, in series
* with the limiter ML (50 units of NBIAS, ~10 uA nominal): I(MD) = min(MC, ML), so the core current is
* bounded (simulated with 35 units: 71 uA tt 27 C, 56 uA ss -40 C, 87 uA ff 125 C; 50 units scales this by 1.4, PTAT) whatever VC does, and set by the loop below that.
* Polarity: amplitude up -> DET down -> VC down -> I(MD) down -> VBP up -> core current down.
* EN low: MPU pulls VBP to VDD (core source off), MVR holds VC at VDD so a new start begins at the
* current limit; PBIAS = VDD and NBIAS = VSS switch the OTA and limiter off (no static current).
.subckt amp_loop VDD VSS EN PBIAS NBIAS DET REF VBP
* OTA
XT TL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=2
XMA D1 DET TL VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XMB VC REF TL VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM4 VC D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* integrator with a zero
XRZ VC VZ VSS sky130_fd_pr__res_xhigh_po_0p35 L=27
XCI VZ VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 m=1
* current control: MC (set by VC) in series with limiter ML, into the diode MD that VBP mirrors
XMC LM VC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
XML VBP NBIAS LM VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=50
XMD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.3
* power-down
XMPU VBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMVR VC EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ends amp_loop
