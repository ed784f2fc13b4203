* tb_readback: the trim readback, the XOUT detector (DETO) read against the XIN detector (DET), over trim codes.
*
* The blocks of whirlo_xo16m that set the two pin swings and read them, wired as in the top cell: ptat_bias
* (enabled), rms_det on XIN (DET), rms_sense on XOUT (DETO), the core at its regulated bias (boost off, core
* PMOS at {IREG} through a bench mirror master, as tb_trim), kick cell enabled, load bank, squarer (its
* XOUT load) into 50 fF. The crystal's C0 and 1.0 pF of wiring across the pins, 1.5 pF pad/board per pin.
* The crystal's motional arm is replaced by an ideal {FHZ} Hz current source of {IM} A peak into XIN (out of
* XOUT): the amplitude ratio XOUT/XIN is set by C1, C2, C3 and gm, not by the crystal's Q, so no start-up is
* simulated. With a fixed motional current XIN moves a little with the code (through C3) instead of being
* regulated; the readback reads DETO against DET, as silicon does.
* Ideal parts (sources, pin capacitors) are bench only.
* One transient: the trim gates G0..G4 follow piecewise-linear schedules (placeholders PWL0..PWL4, V, written by
* whirlo/benches/tb_readback.py: the first code held while the pin bias and the detectors settle, then one
* code after another), up to {TSTOP} at max step {TMAX}. Output readback.raw: v(det) v(deto) v(xin) v(xout).
* Start from the disabled state (EN low until {TEN}), as the block does: with EN high from t = 0, source
* stepping landed on a false root (XIN 2.65 V, XOUT 0 V: the xhigh_po voltage-coefficient trap of tb_negres)
* and optran left the PTAT bias unstarted. After EN the chirp sweeps (~20 us) and its pin short hands over and
* the PTAT cell starts in ~5 us, as in tb_startup.
* Placeholders: {MODELS} {NETLIST} {TEMP} {VDD} {C0} (F) {IREG} {IBST} {IM} (A) {FHZ} (Hz) {TEN} {TSTOP} {TMAX} (s).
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
Ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vsup})
Venb enb 0 pwl(0 {vsup} {ten} {vsup} {ten+1n} 0)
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
Xbias vdd 0 en pbias nbias_det ptat_bias
Xdet vdd 0 pbias xin det ref refv rms_det
Xdeto vdd 0 pbias xout deto rms_sense
Xcore xin xout vbp en vdd 0 xo_core
Xboost xin xout boost nbias vdd 0 xo_boost
* chirp cell as in the top cell; VALR held low (no valid cell here): it sweeps once after EN, then its pin
* short hands over and it stops (the motional current is ideal here, so the sweep only disturbs the settling)
Vvr valr 0 0
Xchirp xin xout en pbias valr valid vdd 0 xo_chirp
Xload xin xout g0 g1 g2 g3 g4 0 vdd xo_load
Xsq vdd 0 en xout clk squarer
Cclk clk 0 50f

* crystal C0, wiring across the pins, pad/board to ground, and the motional current (ideal: bench only).
* A sine from 0 (a cosine would be a DC IM in the operating point, which broke it). Its first half-cycle
* leaves a net charge IM / w (~7 pC) across the pins; the chirp cell's pin short at its hand-over removes it.
Cx0 xin xout {C0}
Cw xin xout 1p
Cp1 xin 0 1.5p
Cp2 xout 0 1.5p
Im xout xin dc 0 sin(0 {IM} {FHZ})

.control
save v(det) v(deto) v(xin) v(xout)
tran 0.5n {TSTOP} 0 {TMAX}
write readback.raw v(det) v(deto) v(xin) v(xout)
.endc
.end
