* tb_squarer: XOUT sine -> CLK duty, edges, supply current, and CLK held low while EN is low.
* Placeholders: MODELS NETLIST TEMP VDD (whirlo.sim), VAMP (XOUT sine amplitude, V peak), VDC (XOUT DC level, V).
* Ideal 16 MHz sine at XOUT from t = 0; EN low until 1 us (CLK must stay low although XOUT swings), then high
* to 4 us. CLK drives a 50 fF load. The supply of the squarer alone is measured through VDDS.
* Written: sq.raw with v(clk), v(xout), v(en) and i(vdds) (A, into the cell from VDD) over the whole run.
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/squarer.spice
.temp {TEMP}
VDDS vdd 0 {VDD}
VEN en 0 pwl(0 0 1u 0 1.01u {VDD})
VX xout 0 sin({VDC} {VAMP} 16e6 0 0 0)
X1 vdd 0 en xout clk squarer
CL clk 0 50f
.control
tran 20p 4u 0 50p
write sq.raw v(clk) v(xout) v(en) i(vdds)
.endc
.end
