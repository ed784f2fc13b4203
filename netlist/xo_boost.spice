* xo_boost: switched, cascoded boost current into XOUT with a slow gate ramp (glitch-free hand-over).
* XIN is no longer used inside (kept as a port for pin compatibility).
*
* Ports: XIN   amplifier gate (fast-bias resistor end)
*        XOUT  amplifier drain (boost current flows into it)
*        BOOST high = boost on (start-up); low = ramp the boost current down, open the fast bias.
*              Must be low while the oscillator is disabled (else the fast bias conducts VDD -> VSS
*              through the kick switches): the control logic raises it with EN.
*        NBIAS gate of the bias block's NMOS unit mirror (one unit ~0.2 uA per nfet W=1 L=4, PTAT);
*              MS, 50 units, sinks the 10 uA reference IBST, which flows from the mirror master only
*              while BOOST is high (SN opens it otherwise)
*        VDD VSS supplies
*
* Sizing:
*  MM/MB  1:80 PMOS mirror (10 uA -> 0.82 mA), L = 0.5 um: W = 4 um master, 80 x 4 = 320 um boost (64
*         fingers of 5 um); VSG ~ 1.1 V (tt; long-L pfet_01v8 |Vth| ~ 0.95 V). The boost device's output
*         conductance loads XOUT in parallel with w C2 ~ 1 mS: at L = 0.3 um it was 170 uS and cut Re(Z) at
*         the start-up point to -1.20 kohm, at L = 0.5 um 66 uS -> -1.40 kohm (tb_negres, tt 27 C).
*         With the core NMOS (W 80 / L 0.5) gm ~ 7.6 mS, below gm_opt = w B / C3 ~ 12 mS for the start-up
*         load (C2 at code 0 ~ 9.7 pF): ideal Vittoz |Re Zc| ~ 1.8 kohm.
*  SG     BOOST high: MB's gate gb joins the master gate vbm directly, so the boost turns on fast (the
*         master's 10 uA slews the ~4.6 pF gate node 1.1 V in ~0.5 us).
*  RR/CR  BOOST low: SG opens, SP lifts nu to VDD and gb rises through RR = 2 Mohm (4 x 68 um
*         res_xhigh_po_0p35, ~7.35 kohm/um) into CR = 3.2 pF plus MB's gate (160 um^2 ~ 1.4 pF): tau = 2 Mohm * 4.6 pF ~ 9 us. MB's overdrive is only
*         ~0.17 V of the 1.1 V gb must travel, so the current falls to zero in ~0.16 tau ~ 1.5 us = 24
*         periods: slow against one period (no phase glitch), fast against the full-Q envelope (~60 us).
*         CR is a MOS capacitor (the cell draws no MiM, so the top may place it under the load bank): an
*         nfet_01v8_lvt channel (S=D) on gb under a gate on VDD, in strong inversion at vbm (0.35-0.97 V
*         over 8 PVT points, bench/tb_capnodes.spice) and over the ~0.17 V of ramp while MB still conducts:
*         3.0-3.35 pF there (bench/tb_moscap.spice; the 40 x 40 um MiM was 3.22 pF). Like the MiM it ties gb to VDD, MB's source, so supply ripple does not reach
*         MB's Vsg. Above ~1 V (MB off) its capacitance falls: the rest of the ramp is faster, harmlessly.
*  MC     cascode (W 400 / L 0.25, gate at VSS, source ~1.05 V): shields MB's gate from XOUT (Cgd feedback
*         through gb cost ~45 uS of output conductance) and removes MB's gds: XOUT conductance at start-up
*         206 -> 89 uS and Re(Z) -1.44 -> -1.80 kohm (tb_negres tt 27 C, with the W 240 core). Headroom: XOUT
*         stays below ~0.9 V for saturation; larger swings are the limiting regime anyway.
*  (The former fast-bias resistor RF/SF is gone: xo_kick's pin short biases the amplifier in ns, and RF's
*   loss across the pins, ~30-80 ohm, is no longer paid during growth.)
.subckt xo_boost XIN XOUT BOOST NBIAS VDD VSS
XMS IBST NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=50
XMM vbm vbm VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
XSN vbm BOOST IBST VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XSG gb BOOST vbm VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XSP nu BOOST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XRR1 nu nr1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XRR2 nr1 nr2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XRR3 nr2 nr3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XRR4 nr3 gb VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XCR gb VDD gb VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=4.15 nf=18
XMB nc gb VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=0.5 nf=64
XMC XOUT VSS nc VDD sky130_fd_pr__pfet_01v8 W=400 L=0.25 nf=80
.ends xo_boost
