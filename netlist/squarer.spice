* squarer: XOUT sine (0.4-0.8 Vpp, any DC) -> CLK logic square wave, 45-55 % duty (one cell).
*
* Ports: VDD VSS, EN (high = run), XOUT (crystal pin 2; DC ~0.5-0.8 V), CLK (logic output; low while EN low).
* Stage 1: AC coupling CC (0.47 pF MiM) into inverter P1/N1. Its input A is biased through RF (0.25 Mohm
* res_xhigh_po) from VR, the output of a replica inverter PR/NR (same devices and switches as stage 1) with
* input and output tied: VR is stage 1's trip point, so the sine at A is centred on the trip and stage 1
* switches at the sine's mid crossings (50 % duty at S1 whatever the swing).
* Why a replica and not RF from A to S1 (self-bias): with S1 clipping rail to rail, RF forces the *mean* of
* S1 (duty x VDD) to equal the trip point (~0.7 V = 39 % of VDD), which measured 42 % duty at every corner.
* RF x (CC + gate) ~ 0.3 us: the bias settles within ~1.5 us of EN; the high-pass corner (~0.6 MHz) costs
* < 3 deg at 16 MHz. XOUT sees CC in series with ~25 fF of gate, i.e. ~25 fF.
* Stage 2 uses the same devices, so its trip point equals the level where S1 crosses at the sine's mid point
* (the slow current-limited S1 edges are cut symmetrically). L = 1 keeps the replica's static current to
* 0.2-2.5 uA (ss -40 C .. ff 125 C).
* EN low: header/footer switches open stages 1, 2 and the replica (no crossover current); the NOR with ENB
* holds CLK low although XOUT may still swing.
.subckt squarer VDD VSS EN XOUT CLK
XIE EN ENB VDD VSS lg_inv
XCC XOUT A sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1
XRF A VR VSS sky130_fd_pr__res_xhigh_po_0p35 L=34
* trip-point replica (header HR / footer FR), input tied to output
XHR HR ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XPR VR VR HR VDD sky130_fd_pr__pfet_01v8 W=1 L=1
XNR VR VR FR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XFR FR EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
* stage 1 (header H1 / footer F1)
XH1 H1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XP1 S1 A H1 VDD sky130_fd_pr__pfet_01v8 W=1 L=1
XN1 S1 A F1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XF1 F1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
* stage 2 (identical devices)
XH2 H2 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XP2 S2 S1 H2 VDD sky130_fd_pr__pfet_01v8 W=1 L=1
XN2 S2 S1 F2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XF2 F2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
* enable gate and output buffer (S2 is inverted twice more: CLK in phase with S2)
XNG S2 ENB S3 VDD VSS lg_nor2
XB1 S3 S4 VDD VSS lg_inv
XB2P CLK S4 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
XB2N CLK S4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
.ends squarer
