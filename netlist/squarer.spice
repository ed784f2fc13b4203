* squarer: XOUT sine (0.3-1.4 Vpp) -> CLK logic square wave, 45-55 % duty (one cell).
*
* Ports: VDD VSS, EN (high = run), XOUT (crystal pin 2; DC ~0.6 V), CLK (logic output; low while EN low).
* Stage 1: AC coupling CC (0.5 pF MiM) into an inverter self-biased at its own trip point by RF (5 Mohm
* res_xhigh_po): the Miller input resistance RF/(1+A) ~ 0.25 Mohm with CC gives a 1.3 MHz high-pass, and
* the load on XOUT is ~ CC in series with ~10 fF plus 0.25 Mohm through CC (negligible next to the core's
* ~30 kohm output resistance). L = 0.5 devices keep its crossover current to a few uA.
* Stage 2 is the same inverter: its trip point equals the DC level stage 1 sits at, so the slow stage-1
* edges are cut symmetrically (this is what holds the duty near 50 %).
* EN low: header/footer switches open stages 1 and 2 (no crossover current), and the NOR with ENB holds CLK low.
.subckt squarer VDD VSS EN XOUT CLK
XIE EN ENB VDD VSS lg_inv
XCC XOUT A sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1
XRF A S1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=680
* stage 1 (header VH1 / footer VF1)
XH1 H1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XP1 S1 A H1 VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.5
XN1 S1 A F1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
XF1 F1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
* stage 2 (identical devices)
XH2 H2 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XP2 S2 S1 H2 VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.5
XN2 S2 S1 F2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
XF2 F2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
* enable gate and output buffer
XNR S2 ENB S3 VDD VSS lg_nor2
XB1 S3 S4 VDD VSS lg_inv
XB2P CLK S4 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
XB2N CLK S4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
.ends squarer
