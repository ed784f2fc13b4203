* squarer: XOUT sine (0.4-0.8 Vpp, any DC) -> CLK logic square wave, 45-55 % duty (one cell).
*
* Ports: VDD VSS, EN (high = run), XOUT (crystal pin 2; DC ~0.5-0.8 V), CLK (logic output; low while EN low).
* Stage 1: AC coupling CC (20 x 20 um MiM, 0.82 pF) into inverter P1/N1. Its input A is biased through RF
* (0.25 Mohm res_xhigh_po) from VR, the output of a replica inverter PR/NR with input and output tied: VR is
* stage 1's trip point, so the sine at A is centred on the trip and stage 1 switches at the sine's mid
* crossings (50 % duty at S1 whatever the swing). Stage 1, stage 2 and the replica are built of one unit
* inverter (P W 2.6 / N W 1.08, L 0.65, each with its header/footer switch) repeated m times: the same device
* geometry and current density everywhere, so the replica's trip is the stages' trip to the mV.
* Why a replica and not RF from A to S1 (self-bias): with S1 clipping rail to rail, RF forces the *mean* of
* S1 (duty x VDD) to equal the trip point (~0.7 V = 39 % of VDD), which measured 42 % duty at every corner.
* Stage 2 (same unit) has the same trip point, i.e. the level where S1 crosses at the sine's mid point.
* EN low: header/footer switches open stages 1, 2 and the replica (no crossover current); the NOR with ENB
* holds CLK low although XOUT may still swing.
*
* Sizing for period jitter (row jitter_rms, bench tb_jitter; measured figures in tests and the branch notes):
*   slope at the crossing: pi f Vpp = pi 16 MHz 0.56 Vpp (regulated XOUT) = 2.8e7 V/s at XOUT, x CC / (CC +
*     C_A) = 0.82 / (0.82 + ~0.08) -> ~2.55e7 V/s at A (0.4 Vpp: 1.8e7 V/s).
*   stage 1 at its trip point: m = 8 units, ~21 uA (tt), gm_n + gm_p ~ 0.54 mS (gm/I ~ 26 /V: moderate
*     inversion); channel noise 4kT gamma / gm ~ 5 nV/rtHz, .noise gives ~8 nV/rtHz white referred to XOUT and
*     ~13 nV/rtHz as the white equivalent over the period weight (stage 2, the RF/replica bias path below a
*     few MHz and flicker included: whirlo.jitter.equivalent_white).
*   bandwidth: stage 1's output leaves the rail when A passes the trip and reaches stage 2's trip after
*     t* = sqrt(2 C_S1 dV / (gm s)) = sqrt(2 x 50 fF x 1.1 V / (0.54 mS x 2.55e7 V/s)) ~ 2.8 ns; noise is
*     integrated over t*, a bandwidth of 1 / (2 t*) ~ 180 MHz (the transient shows ~190 MHz).
*   sigma_t = v_n / slope = sqrt(13 nV^2/Hz x 180 MHz) / 2.55e7 V/s ~ 6.8 ps per edge with the equivalent,
*     4.2 ps with the channel noise alone; period jitter x sqrt(2): 6 .. 10 ps; plus the amplifier's own XOUT
*     noise (65 uV weighted, 2.3 ps). Simulated (tb_jitter, tt, 127 periods): 6.8 ps, 95 % 5.9..8.0 ps
*     (the old m = 1 L = 1 squarer: 26 ps).
*   sigma_t goes as (C dV gm)^(-1/4) / s^(3/4): more current or a load capacitor buys little (measured: 2x
*     the stage, 7.3 ps; 0.2-0.8 pF on S1, 8-9 ps); a bias-controlled linear first stage would (see notes).
*   stage 2: m = 4 (its noise referred back through stage 1's gain is ~20 % of the total; m = 2: ~37 %).
* Cost: static current only around the crossings (the replica's ~2.6 uA always): 11.5 uA at 0.4 Vpp tt
*   (was 3.4), 76 uA at ff 125 C 1.98 V (crossover current of self-biased inverters rises ~6x there; was 9.8).
*   XOUT load: CC in series with the stage-1 gate ~0.08 pF (was ~0.025 pF): +~55 fF on C2.
.subckt squarer VDD VSS EN XOUT CLK
XIE EN ENB VDD VSS lg_inv
XCC XOUT A sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1
XRF A VR VSS sky130_fd_pr__res_xhigh_po_0p35 L=34
* trip-point replica (header HR / footer FR), input tied to output: one unit
XHR HR ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=1
XPR VR VR HR VDD sky130_fd_pr__pfet_01v8 W=2.6 L=0.65 m=1
XNR VR VR FR VSS sky130_fd_pr__nfet_01v8 W=1.08 L=0.65 m=1
XFR FR EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
* stage 1 (header H1 / footer F1): 8 units
XH1 H1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=8
XP1 S1 A H1 VDD sky130_fd_pr__pfet_01v8 W=2.6 L=0.65 m=8
XN1 S1 A F1 VSS sky130_fd_pr__nfet_01v8 W=1.08 L=0.65 m=8
XF1 F1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=8
* stage 2 (header H2 / footer F2): 4 units
XH2 H2 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=4
XP2 S2 S1 H2 VDD sky130_fd_pr__pfet_01v8 W=2.6 L=0.65 m=4
XN2 S2 S1 F2 VSS sky130_fd_pr__nfet_01v8 W=1.08 L=0.65 m=4
XF2 F2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4
* enable gate and output buffer (S2 is inverted twice more: CLK in phase with S2)
XNG S2 ENB S3 VDD VSS lg_nor2
XB1 S3 S4 VDD VSS lg_inv
XB2P CLK S4 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
XB2N CLK S4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
.ends squarer
