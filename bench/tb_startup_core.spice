* tb_startup_core: core start-up from the enable step alone (fixed bias, no amplitude loop), boost hand-over.
*
* DUT: xo_core + xo_boost + xo_kick + cap_bank, crystal BVD model from {CRYSTAL} (written by Python from
* spec/crystals.toml; reduced Q in CI), 1.0 pF wiring across the pins, 1.5 pF pad/board per pin.
* No initial condition: the operating point is the disabled state (XIN = VSS, XOUT = VDD) and the only
* excitation is the enable step at {TEN}. BOOST is high until {THO}, then ramps the boost off; the trim
* gates stay at code 0 until {THO}, then take the code {G0}..{G4} (V). The core current is fixed at {IREG}
* through a bench mirror master (no amplitude loop yet). The DUT's supply VDD is separate from the bench
* bias supply so i(vdd) is the oscillator's own current.
* Output: tran.raw with time, v(xin), v(xout), i(vdd) up to {TSTOP} (max step {TMAX}).
.include {MODELS}
.include {NETLIST}/xo_core.spice
.include {NETLIST}/xo_boost.spice
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/xo_kick.spice
.include {NETLIST}/cap_bank.spice
.include {NETLIST}/trim_sw.spice
.include {NETLIST}/xo_load.spice
.include {CRYSTAL}
.temp {TEMP}
.param vsup={VDD} ten={TEN} tho={THO}

Vdd vdd 0 {VDD}
Ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vsup})
Venb enb 0 pwl(0 {vsup} {ten} {vsup} {ten+1n} 0)
Vbst boost 0 pwl(0 0 {ten} 0 {ten+1n} {vsup} {tho} {vsup} {tho+1n} 0)
Vg0 g0 0 pwl(0 0 {tho} 0 {tho+1n} {G0})
Vg1 g1 0 pwl(0 0 {tho} 0 {tho+1n} {G1})
Vg2 g2 0 pwl(0 0 {tho} 0 {tho+1n} {G2})
Vg3 g3 0 pwl(0 0 {tho} 0 {tho+1n} {G3})
Vg4 g4 0 pwl(0 0 {tho} 0 {tho+1n} {G4})

* bench bias (as in tb_negres): 1:1 master for the core PMOS, nfet sink for the boost reference
Vddb vddb 0 {VDD}
XMPM vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=8
Ireg vbp 0 {IREG}
* NBIAS master: 50 unit nfets (W=1 L=4) carrying IBST, matched to the boost cell's 50-unit sink
XMNM nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=50
Ibs vddb nbias {IBST}

Xcore xin xout vbp en vdd 0 xo_core
Xboost xin xout boost nbias vdd 0 xo_boost
Xkick xin xout en enb vdd 0 xo_kick
Xload xin xout g0 g1 g2 g3 g4 0 vdd xo_load
Xxtal xin xout crystal
Cw xin xout 1p
Cp1 xin 0 1.5p
Cp2 xout 0 1.5p

.control
save v(xin) v(xout) i(vdd) l.xxtal.lxtalm#branch
tran 0.5n {TSTOP} 0 {TMAX}
write tran.raw v(xin) v(xout) i(vdd) l.xxtal.lxtalm#branch
.endc
.end
