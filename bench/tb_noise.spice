* tb_noise: small-signal noise of the Pierce amplifier (at XOUT) and of the squarer's first stage (at its
* output S1, the node that decides the CLK edge) at static operating points. Sizes the trnoise sources of
* bench/tb_jitter.spice (whirlo/jitter.py, whirlo/benches/tb_jitter.py).
*
* Amplifier: regulated operating point as tb_trim (boost OFF, core PMOS at {IREG} through a 1:1 bench
* master, chirp cell (post-sweep), load bank at the trim code given by {G0}..{G4}, crystal C0 and 1.0 pF wiring
* across the pins, 1.5 pF pad/board per pin). The motional arm is left out: off its +/-f/2Q (~30 Hz)
* resonance it is an open circuit beside C0, which is the only band period jitter weighs (see tb_jitter.py).
* Noise output v(xout), input source Iz (its inoise is not used).
* Squarer: its own copy, XOUT pin held by an ideal source at {XDC} (AC-coupled input: the stage sits at the
* replica's trip point whatever the DC), EN high, CLK into 50 fF. At the trip point stage 1 (and 2) are at
* their high-gain point, as during an edge. Noise output v(xsq.s1); input source Vsq, so inoise_spectrum is
* the squarer's noise referred to its XOUT pin and onoise/inoise is the gain |H| from XOUT to S1.
* The two circuits share only the ideal supply, so neither adds noise to the other's output.
* Placeholders: {MODELS} {NETLIST} {TEMP} {VDD} {C0} (F) {IREG} {IBST} (A) {G0}..{G4} (V) {XDC} (V)
*               {FLO} {FHI} (Hz, noise sweep).
* Outputs: amp.raw (frequency, onoise_spectrum V/rtHz at XOUT), sq.raw (frequency, onoise_spectrum at S1,
* inoise_spectrum at the squarer's XOUT pin); RESULT vxin vxout (amplifier pins), vs1 vr (squarer S1 and
* replica trip level), amp_total sq_total (V rms over the sweep).
.include {MODELS}
.include {NETLIST}/xo_core.spice
.include {NETLIST}/xo_boost.spice
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/lg_inv_ll.spice
.include {NETLIST}/lg_nor2_ll.spice
.include {NETLIST}/xo_chirp.spice
.include {NETLIST}/cap_bank.spice
.include {NETLIST}/trim_sw.spice
.include {NETLIST}/xo_load.spice
.include {NETLIST}/squarer.spice
.temp {TEMP}
* Operating point by optran (pseudo-transient from power-down): see tb_negres.spice for the false root of
* the xhigh_po voltage coefficient that a plain Newton run can land on.

Vdd vdd 0 {VDD}
Ven en 0 {VDD}
Venb enb 0 0
Vbst boost 0 0
Vg0 g0 0 {G0}
Vg1 g1 0 {G1}
Vg2 g2 0 {G2}
Vg3 g3 0 {G3}
Vg4 g4 0 {G4}

* bench bias (as tb_trim): 1:1 master of the core PMOS sets VBP for IREG (its noise is mirrored into the
* core, as the amplitude loop's output noise would be); NBIAS master for IBST (boost off).
Vddb vddb 0 {VDD}
XMPM vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=8
Ireg vbp 0 {IREG}
XMNM nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=50
Ibs vddb nbias {IBST}

Xcore xin xout vbp en vdd 0 xo_core
Xboost xin xout boost nbias vdd 0 xo_boost
* chirp cell: at the DC point its ramp VB sits at VDD, so the sweep is over, the ring stopped and every pin
* driver and the pin short open (the post-hand-over state); it loads the pins as in the top cell
Vvr valr 0 0
XMPB pbias pbias vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=4
Ipb pbias 0 0.2u
Xchirp xin xout en pbias valr valid vdd 0 xo_chirp
Xload xin xout g0 g1 g2 g3 g4 0 vdd xo_load
Cx0 xin xout {C0}
Cw xin xout 1p
Cp1 xin 0 1.5p
Cp2 xout 0 1.5p
Iz xout xin dc 0 ac 1

* squarer at its trip point
Vsq xsq 0 dc {XDC} ac 1
Xsq vdd 0 en xsq clk squarer
CL clk 0 50f

.control
optran 0 0 1 100n 10u 0
op
let vxin = v(xin)
let vxout = v(xout)
let vs1 = v(xsq.s1)
let vr = v(xsq.vr)
echo "RESULT vxin $&vxin"
echo "RESULT vxout $&vxout"
echo "RESULT vs1 $&vs1"
echo "RESULT vr $&vr"
noise v(xout) iz dec 20 {FLO} {FHI}
setplot noise1
write amp.raw onoise_spectrum
setplot noise2
let amp_total = onoise_total
echo "RESULT amp_total $&amp_total"
noise v(xsq.s1) vsq dec 20 {FLO} {FHI}
setplot noise3
write sq.raw onoise_spectrum inoise_spectrum
setplot noise4
let sq_total = onoise_total
echo "RESULT sq_total $&sq_total"
noise v(xsq.s2) vsq dec 20 {FLO} {FHI}
setplot noise5
write sq2.raw onoise_spectrum inoise_spectrum
.endc
.end
