* tb_enable_cycles: the whole block (whirlo_xo16m) through repeated enable/disable cycles, and its disabled
* supply current.
*
* Crystal BVD model from {CRYSTAL} (reduced Q), 1.0 pF wiring across the pins and 1.5 pF pad/board per pin,
* CLK into 50 fF, TRIM pins at code levels {T0}..{T4} (V) (ideal: bench only). EN follows the piecewise-linear
* schedule given as placeholder ENPWL (V; whirlo/benches/tb_enable_cycles.py writes it): low at t = 0, then on/off cycles.
* 1. op at t = 0 (EN low, every block powered down, settled): RESULT idd_off (A) and RESULT vxin_off,
*    vxout_off (V, the held pins, for the false-operating-point guard). This is the disabled leakage.
* 2. tran from that point to {TSTOP} at max step {TMAX}: tran.raw with v(en) v(valid) v(xin) v(clk) v(vdd)
*    i(vdd).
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

Vdd vdd 0 {VDD}
Ven en 0 pwl({ENPWL})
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
op
let idd = -i(vdd)
let vxin = v(xin)
let vxout = v(xout)
echo "RESULT idd_off $&idd"
echo "RESULT vxin_off $&vxin"
echo "RESULT vxout_off $&vxout"
save v(en) v(valid) v(xin) v(clk) v(vdd) i(vdd)
tran 0.5n {TSTOP} 0 {TMAX}
write tran.raw v(en) v(valid) v(xin) v(clk) v(vdd) i(vdd)
.endc
.end
