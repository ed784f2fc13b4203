* tb_linestep: the whole block (whirlo_xo16m), regulated, through supply steps across the range.
*
* Crystal BVD model from {CRYSTAL} (reduced Q), 1.0 pF wiring across the pins and 1.5 pF pad/board per pin,
* CLK into 50 fF (ideal: bench only). The supply follows a piecewise-linear schedule (placeholder VPWL, V;
* whirlo/benches/tb_linestep.py writes it): the corner's supply while the block starts and regulates, then
* steps with 1 us edges. EN and the TRIM pins are driven from the same (stepping) supply, as a logic block on
* that rail would drive them: EN rises at {TEN}, TRIM bit k is high when {B0}..{B4} is 1.
* No initial condition: the operating point is the disabled state, the only excitation the EN step.
* Output tran.raw: v(xin) v(valid) v(vdd) i(vdd), up to {TSTOP} at max step {TMAX}.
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
.param ten={TEN}

Vdd vdd 0 pwl({VPWL})
* EN: 0 before ten, the supply after (1 ns ramp); TRIM bits: the supply or 0
Ben en 0 v = v(vdd) * min(max((time - ten) / 1n, 0), 1)
Bt0 t0 0 v = v(vdd) * {B0}
Bt1 t1 0 v = v(vdd) * {B1}
Bt2 t2 0 v = v(vdd) * {B2}
Bt3 t3 0 v = v(vdd) * {B3}
Bt4 t4 0 v = v(vdd) * {B4}
Xdut vdd 0 xin xout en t0 t1 t2 t3 t4 clk valid {TOP}
Xxtal xin xout crystal
Cw xin xout 1p
Cp1 xin 0 1.5p
Cp2 xout 0 1.5p
Cclk clk 0 50f

.control
save v(xin) v(valid) v(vdd) i(vdd)
tran 0.5n {TSTOP} 0 {TMAX}
write tran.raw v(xin) v(valid) v(vdd) i(vdd)
.endc
.end
