* amp_loop: amplitude error amplifier, detector-minus-replica -> core PMOS gate VBP (one cell).
*
* Ports: VDD VSS, EN (high = run), PBIAS / NBIAS (ptat_bias unit mirror gates, ~0.2 uA per unit),
*   DET  filtered sensing detector output (falls as the XIN amplitude grows),
*   REF  regulation replica output (DET = REF at ~0.59 Vpp at XIN),
*   VBP  output: gate of xo_core's MP (pfet_01v8 W=48 L=0.3 nf=8). MD here is one finger-pair of it
*        (W=3 L=0.3), so I(core) = 16 * I(MD).
* OTA: PMOS pair, tail 4 units (Gm ~ 11 uS in weak inversion); DET on the mirror-diode side, so DET < REF
* (amplitude too large) pulls VC down. Polarity: amplitude up -> DET down -> VC down -> I(MD) down -> VBP up
* -> core current down. VC drives MC in series with the limiter ML (50 units of NBIAS, ~10 uA): I(MD) =
* min(MC, ML), so the core current is bounded (~86 uA tt 27 C, 126 uA ss 125 C, 86 uA ff -40 C).
*
* Loop filter: proportional, no integrator. The amplitude plant is the crystal envelope, a single pole at
* 1/tau_c = Rm / (2 Lm) (current-limited core: amplitude ~ current, so the self-limiting rate equals the
* decay rate): tau_c ~ 5.4 ms at full Q, 54 us at q_scale 100. With an integrator the loop is a double
* integrator above 1/tau_c, and its stabilising zero must sit below the full-Q crossover (tau_z ~ 0.5-1 ms,
* hundreds of Mohm x pF), while at q 100 such a zero leaves a tail of tau_z, and the integrator winds up at
* its rail during the boost (the former 10 pF / 200 kohm filter gave a 1.8 Vpp overshoot and a collapse to
* a 10 uA core). A proportional loop on a one-pole plant is stable at any gain: OTA current into R0
* (5 Mohm) around VB gives VC = VB + Gm R0 (DET - REF), Gm R0 ~ 55. Loop gain G ~ kd kI (A/I) Gm R0 ~ 20
* (kd ~ 0.12 V/Vpp detector slope at 0.6 Vpp, kI = dI(core)/dVC ~ 0.2 mA/V, A/I ~ 0.6 Vpp / 40 uA), so the
* crossover is G / tau_c: ~3.7 krad/s at full Q (phase margin ~90 deg, settling tau_c / (1 + G) ~ 0.26 ms)
* and ~0.37 Mrad/s at q 100, where the next poles (detector filter RF1 CF1 ~2 Mrad/s, detector gate ~3.7
* Mrad/s, VC node R0 x ~20 fF ~10 Mrad/s) leave ~65 deg. The price of no integrator is a static error of
* (VC - VB) / (Gm R0): ~0.1 V / 55 ~ 2 mV of DET, ~0.015 Vpp at XIN. No windup: VC follows the error
* within the VC node's ~0.1 us, so at the hand-over (boost off at the valid swing) the core current is cut
* as soon as the swing passes the target.
* VB: MCB, a replica of MC, fed by 10 units: zero error sets ~32 uA in the core, about what 0.6 Vpp needs.
* EN low: MPU pulls VBP to VDD (core source off) and MVR pulls VC to VSS; PBIAS = VDD and NBIAS = VSS switch
* the OTA, VB and limiter off, so R0 carries no current (no static current while disabled).
.subckt amp_loop VDD VSS EN PBIAS NBIAS DET REF VBP
XIE EN ENB VDD VSS lg_inv
* OTA
XT TL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=4
XMA D1 DET TL VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XMB VC REF TL VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM4 VC D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* proportional load R0 (4 x 1.25 Mohm) to VB, the MC replica at 10 units
XR0A VC R01 VSS sky130_fd_pr__res_xhigh_po_0p35 L=170
XR0B R01 R02 VSS sky130_fd_pr__res_xhigh_po_0p35 L=170
XR0C R02 R03 VSS sky130_fd_pr__res_xhigh_po_0p35 L=170
XR0D R03 VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=170
XBB VB PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=10
XMCB VB VB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
* current control: MC (set by VC) in series with limiter ML, into the diode MD that VBP mirrors
XMC LM VC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
XML VBP NBIAS LM VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=50
XMD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.3
* power-down
XMPU VBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMVR VC ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends amp_loop
