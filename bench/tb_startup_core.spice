* tb_startup_core: chirp injection and hand-over at core level, FULL-Q crystal (fixed bias, no amplitude loop).
*
* DUT: xo_core + xo_boost + xo_chirp + cap_bank, crystal BVD model from {CRYSTAL} (written by Python from
* spec/crystals.toml; the full-Q nominal crystal: the chirp's coherence and the injected current are those of
* the real crystal, and the growth after the hand-over is read at its real time constant), 1.0 pF wiring
* across the pins, 1.5 pF pad/board per pin. No initial condition: the operating point is the disabled state
* (XIN = VSS, XOUT = VDD); the only excitation is the enable step at {TEN}. BOOST rises with EN (as xo_ctrl
* does) and the trim gates stay at code 0 (start-up load). VALR (the valid cell's raw flag) is held low.
* The core PMOS current is fixed at {IREG} through a bench mirror master; the boost reference is {IBST}.
* The DUT's supply VDD is separate from the bench bias supply so i(vdd) is the oscillator's own current.
* Output: tran.raw with time, v(xin), v(xout), i(vdd), the motional current and the chirp cell's SHORT and E2
* up to {TSTOP} (max step {TMAX}).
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
.include {CRYSTAL}
.temp {TEMP}
.param vsup={VDD} ten={TEN}

Vdd vdd 0 {VDD}
Ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vsup})
Vbst boost 0 pwl(0 0 {ten} 0 {ten+1n} {vsup})
Vvr valr 0 0

* bench bias (as in tb_negres): 1:1 master for the core PMOS, nfet sink for the boost reference, and one
* PTAT-like unit for the chirp cell's PBIAS (pfet W=1 L=4 diode carrying 0.2 uA)
Vddb vddb 0 {VDD}
XMPM vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=8
Ireg vbp 0 {IREG}
XMNM nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=50
Ibs vddb nbias {IBST}
XMPB pbias pbias vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=4
Ipb pbias 0 0.2u

Xcore xin xout vbp en vdd 0 xo_core
Xboost xin xout boost nbias vdd 0 xo_boost
Xchirp xin xout en pbias valr valid vdd 0 xo_chirp
Xload xin xout 0 0 0 0 0 0 vdd xo_load
Xxtal xin xout crystal
Cw xin xout 1p
Cp1 xin 0 1.5p
Cp2 xout 0 1.5p

.control
save v(xin) v(xout) i(vdd) l.xxtal.lxtalm#branch v(xchirp.short) v(xchirp.e2)
tran 0.5n {TSTOP} 0 {TMAX}
write tran.raw v(xin) v(xout) i(vdd) l.xxtal.lxtalm#branch v(xchirp.short) v(xchirp.e2)
.endc
.end
