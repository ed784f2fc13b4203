* tb_boost_dc: DC current of the boost into XOUT through the real bias (the wide nets of its layout).
* Placeholders: MODELS NETLIST TEMP VDD (whirlo.sim), VX (V held on XOUT; the boost is a cascoded
* current source, so the current barely depends on it). The bias cell is enabled, BOOST is high, XIN
* (unused inside) sits at 0.9 V. The operating point is found by a pseudo-transient from power-down
* (as tb_negres: the xhigh_po body fit admits false Newton roots).
* Echoed: RESULT ixout (A, boost current into XOUT), idd (A, supply current of bias + boost).
.include {MODELS}
.include {NETLIST}/ptat_bias.spice
.include {NETLIST}/xo_boost.spice
.temp {TEMP}
Vdd vdd 0 {VDD}
Ven en 0 {VDD}
Vbst boost 0 {VDD}
Vx xout 0 {VX}
Vxi xin 0 0.9
XB vdd 0 en pbias nbias ptat_bias
XBST xin xout boost nbias vdd 0 xo_boost
.control
optran 0 0 1 100n 10u 0
op
echo RESULT ixout $&i(vx)
echo RESULT idd $&i(vdd)
.endc
.end
