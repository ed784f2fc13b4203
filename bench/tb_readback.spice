* tb_readback: the trim readback, the XOUT detector (DETO) read against the XIN detector (DET), over trim codes.
*
* The blocks of whirlo_xo16m that set the two pin swings and read them, wired as in the top cell: ptat_bias
* (its own enable, see below), rms_det on XIN (DET), rms_sense on XOUT (DETO), the core at its regulated bias
* (boost off, core PMOS at {IREG} through a bench mirror master, as tb_trim), chirp cell after its hand-over,
* load bank, squarer (its XOUT load) into 50 fF. The crystal's C0 and 1.0 pF of wiring across the pins, 1.5 pF
* pad/board per pin.
* The crystal's motional arm is replaced by an ideal {FHZ} Hz current source of {IM} A peak into XIN (out of
* XOUT): the amplitude ratio XOUT/XIN is set by C1, C2, C3 and gm, not by the crystal's Q, so no start-up is
* simulated. With a fixed motional current XIN moves a little with the code (through C3) instead of being
* regulated; the readback reads DETO against DET, as silicon does.
* Ideal parts (sources, pin capacitors) are bench only.
* One transient: the trim gates G0..G4 follow piecewise-linear schedules (placeholders PWL0..PWL4, V, written by
* whirlo/benches/tb_readback.py: the first code held while the pin bias and the detectors settle, then one
* code after another), up to {TSTOP} at max step {TMAX}. Output readback.raw: v(det) v(deto) v(xin) v(xout).
* Start after the hand-over, not from the enable step (this bench reads DC detector levels of a running,
* biased amplifier; it is no start-up bench, tb_startup and tb_enable_cycles are): the core, the chirp cell
* and the squarer are enabled at the operating point (EN high from t = 0), so the chirp's ramp VB sits at VDD,
* its ring is stopped behind its header, every pin driver and the pin short are open and E1/E2 are high:
* exactly its state from ~20 us after the enable edge on (netlist/xo_chirp.spice, "Running after
* hand-over"), the state in which silicon reads the trim back. The operating point is found by optran from
* the powered-down state (tb_negres: a Newton run lands on the xhigh_po voltage-coefficient false root).
* Only the PTAT bias gets its own enable ENBIAS, stepped at {TEN}: with it enabled at t = 0 optran left
* it unstarted; it starts in ~5 us as in the block. Simulating the chirp here (rail-to-rail pins, ~11-20 MHz
* ring edges for ~20 us) cost most of the run and measured nothing this bench reports.
* The motional current starts from zero with a linear envelope ramp over {TRAMP}: a plain sine's first
* half-cycle leaves a net charge IM / w (~7 pC) across the pins, which only the chirp's pin short removed;
* the ramp leaves ~IM / (w^2 TRAMP) (~35 fC at 2 us), negligible.
* Placeholders: {MODELS} {NETLIST} {TEMP} {VDD} {C0} (F) {IREG} {IBST} {IM} (A) {FHZ} (Hz) {TEN} {TRAMP}
* {TSTOP} {TMAX} (s).
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/ptat_bias.spice
.include {NETLIST}/rms_det.spice
.include {NETLIST}/rms_sense.spice
.include {NETLIST}/xo_core.spice
.include {NETLIST}/xo_boost.spice
.include {NETLIST}/lg_inv_ll.spice
.include {NETLIST}/lg_nor2_ll.spice
.include {NETLIST}/xo_chirp.spice
.include {NETLIST}/cap_bank.spice
.include {NETLIST}/trim_sw.spice
.include {NETLIST}/xo_load.spice
.include {NETLIST}/squarer.spice
.temp {TEMP}

Vdd vdd 0 {VDD}
.param vsup={VDD} ten={TEN}
Ven en 0 {VDD}
* the PTAT bias's own enable (bench only): low at the operating point, stepped at TEN
Venbias enbias 0 pwl(0 0 {ten} 0 {ten+1n} {vsup})
Vbst boost 0 0
Vg0 g0 0 pwl({PWL0})
Vg1 g1 0 pwl({PWL1})
Vg2 g2 0 pwl({PWL2})
Vg3 g3 0 pwl({PWL3})
Vg4 g4 0 pwl({PWL4})

* bench bias (as tb_trim): a 1:1 master of the core PMOS sets VBP for IREG; NBIAS master for the idle boost
Vddb vddb 0 {VDD}
XMPM vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=8
Ireg vbp 0 {IREG}
XMNM nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=50
Ibs vddb nbias {IBST}

* the readback path as in whirlo_xo16m (Xdet, Xdeto on the bias cell's PBIAS)
Xbias vdd 0 enbias pbias nbias_det ptat_bias
Xdet vdd 0 pbias xin det ref refv rms_det
Xdeto vdd 0 pbias xout deto rms_sense
Xcore xin xout vbp en vdd 0 xo_core
Xboost xin xout boost nbias vdd 0 xo_boost
* chirp cell as in the top cell, in its post-hand-over DC state (EN high at the operating point, see above);
* VALR held low (no valid cell here)
Vvr valr 0 0
Xchirp xin xout en pbias valr valid vdd 0 xo_chirp
Xload xin xout g0 g1 g2 g3 g4 0 vdd xo_load
Xsq vdd 0 en xout clk squarer
Cclk clk 0 50f

* crystal C0, wiring across the pins, pad/board to ground, and the motional current (ideal: bench only).
* The sine starts from 0 under a linear envelope ramp over TRAMP (no net charge, see above).
Cx0 xin xout {C0}
Cw xin xout 1p
Cp1 xin 0 1.5p
Cp2 xout 0 1.5p
Bm xout xin i = {IM} * min(time / {TRAMP}, 1) * sin(2 * pi * {FHZ} * time)

.control
save v(det) v(deto) v(xin) v(xout)
optran 0 0 1 100n 10u 0
tran 0.5n {TSTOP} 0 {TMAX}
write readback.raw v(det) v(deto) v(xin) v(xout)
.endc
.end
