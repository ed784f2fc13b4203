* xo_boost: switched kick-start current source into XOUT with an RC-ramped gate (glitch-free hand-over).
*
* Ports: XOUT  amplifier drain (boost current flows into it)
*        BOOST high = boost on (start-up); low = ramp the boost current down to zero
*        IBST  reference input: a current sink (10 uA from the bias block) pulls this node; it flows from
*              the mirror master only while BOOST is high (the pass switch opens it otherwise)
*        VDD VSS supplies
*
* Sizing:
*  MM/MB  1:80 PMOS mirror (10 uA -> 0.82 mA), L = 0.5 um: W = 4 um master, 80 x 4 = 320 um boost (64
*         fingers of 5 um); VSG ~ 1.1 V (tt; long-L pfet_01v8 |Vth| ~ 0.95 V). The boost device's output
*         conductance loads XOUT in parallel with w C2 ~ 1 mS: at L = 0.3 um it was 170 uS and cut Re(Z) at
*         the start-up point to -1.20 kohm, at L = 0.5 um 66 uS -> -1.40 kohm (tb_negres, tt 27 C).
*         With the core NMOS (W 80 / L 0.5) gm ~ 7.6 mS, below gm_opt = w B / C3 ~ 12 mS for the start-up
*         load (C2 at code 0 ~ 9.7 pF): ideal Vittoz |Re Zc| ~ 1.8 kohm.
*  SP/SN  BOOST low: SP pulls the master gate vbm to VDD and SN opens the reference path (no 10 uA wasted).
*  RR/CR  gate ramp: RR = 1 Mohm (4 x 34 um res_xhigh_po_0p35) into CR ~ 1 pF MiM (22 x 22 um:
*         2 fF/um^2 * 22.15^2 um^2 = 0.98 pF) plus MB's gate (160 um^2 ~ 1.4 pF): tau ~ 2.4 us = 38 periods, so the
*         boost current falls over several microseconds, slow against one 62.5 ns period (no phase
*         glitch) and fast against the full-Q envelope time constant (~54 us). Turn-on has the same ramp.
.subckt xo_boost XOUT BOOST IBST VDD VSS
XMM vbm vbm VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
XSN vbm BOOST IBST VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XSP vbm BOOST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XRR1 vbm nr1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=34
XRR2 nr1 nr2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=34
XRR3 nr2 nr3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=34
XRR4 nr3 gb VSS sky130_fd_pr__res_xhigh_po_0p35 L=34
XCR VDD gb sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XMB XOUT gb VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=0.5 nf=64
.ends xo_boost
