* tb_startup: the whole block (whirlo_xo16m) from the enable step alone to regulated steady state.
*
* Crystal BVD model from {CRYSTAL} (written from spec/crystals.toml; reduced Q in CI), 1.0 pF wiring across
* the pins and 1.5 pF pad/board per pin (ideal: bench only). No initial condition: the operating point is
* the disabled state, the only excitation the EN step at {TEN}. TRIM pins at code levels {T0}..{T4} (V).
* CLK drives a 50 fF load. Output: tran.raw with v(xin) v(xout) v(clk) v(valid) v(vdd) i(vdd) and the motional
* current, up to {TSTOP} at max step {TMAX}; loop.raw with the detector, loop and boost nodes (DET REF REFV
* VBP BOOST and amp_loop's VC) for the hand-over.
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/ptat_bias.spice
.include {NETLIST}/rms_det.spice
.include {NETLIST}/rms_sense.spice
.include {NETLIST}/amp_loop.spice
.include {NETLIST}/valid.spice
.include {NETLIST}/xo_ctrl.spice
.include {NETLIST}/xo_core.spice
.include {NETLIST}/xo_boost.spice
.include {NETLIST}/lg_inv_ll.spice
.include {NETLIST}/lg_nor2_ll.spice
.include {NETLIST}/xo_chirp.spice
.include {NETLIST}/cap_bank.spice
.include {NETLIST}/trim_sw.spice
.include {NETLIST}/squarer.spice
.include {NETLIST}/{TOP}.spice
.include {CRYSTAL}
.temp {TEMP}
.param vsup={VDD} ten={TEN}

Vdd vdd 0 {VDD}
Ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vsup})
Vt0 t0 0 {T0}
Vt1 t1 0 {T1}
Vt2 t2 0 {T2}
Vt3 t3 0 {T3}
Vt4 t4 0 {T4}
Xdut vdd 0 xin xout en t0 t1 t2 t3 t4 clk valid {TOP}
Xxtal xin xout crystal
Cw xin xout 1p
Cp1 xin 0 1.5p
Cp2 xout 0 1.5p
Cclk clk 0 50f

.control
save v(xin) v(xout) v(clk) v(valid) v(vdd) i(vdd) l.xxtal.lxtalm#branch v(xdut.det) v(xdut.ref) v(xdut.refv)
+ v(xdut.vbp) v(xdut.boost) v(xdut.xloop.vc)
tran 0.5n {TSTOP} 0 {TMAX}
write tran.raw v(xin) v(xout) v(clk) v(valid) v(vdd) i(vdd) l.xxtal.lxtalm#branch
write loop.raw v(xdut.det) v(xdut.ref) v(xdut.refv) v(xdut.vbp) v(xdut.boost) v(xdut.xloop.vc)
.endc
.end
