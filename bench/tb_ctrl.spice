* tb_ctrl: static truth table of xo_ctrl (enable, boost hand-over, trim gating) at one input vector.
* Placeholders: {MODELS} {NETLIST} {TEMP} {VDD}; {EN} {DETOK} {T0}..{T4} input levels in V.
* RESULT lines: enb, boost, g0..g4 in V, and idd (A, static supply current).
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/xo_ctrl.spice
.temp {TEMP}
Vdd vdd 0 {VDD}
Ven en 0 {EN}
Vdk detok 0 {DETOK}
Vt0 t0 0 {T0}
Vt1 t1 0 {T1}
Vt2 t2 0 {T2}
Vt3 t3 0 {T3}
Vt4 t4 0 {T4}
Xc en detok t0 t1 t2 t3 t4 enb boost g0 g1 g2 g3 g4 vdd 0 xo_ctrl
.control
op
let idd = -i(vdd)
echo "RESULT enb $&v(enb)"
echo "RESULT boost $&v(boost)"
echo "RESULT g0 $&v(g0)"
echo "RESULT g1 $&v(g1)"
echo "RESULT g2 $&v(g2)"
echo "RESULT g3 $&v(g3)"
echo "RESULT g4 $&v(g4)"
echo "RESULT idd $&idd"
.endc
.end
