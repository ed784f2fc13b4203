* tb_squarer: XOUT sine -> CLK duty, edges, supply current, and CLK held low while EN is low.
* Placeholders: MODELS NETLIST TEMP VDD (whirlo.sim).
* Ideal 16 MHz sine at XOUT, amplitude and DC stepped in segments (a step between segments, 20 ns ramps):
*   0    - 0.5 us  EN low, 0.8 Vpp at 0.6 V     (CLK must stay low although XOUT swings)
*   0.5  - 2.5 us  EN high, 0.4 Vpp at 0.6 V    (bias settling, then segment 1)
*   2.5  - 4.0 us  0.6 Vpp at 0.6 V             4.0 - 5.5 us  0.8 Vpp at 0.6 V
*   5.5  - 7.5 us  0.4 Vpp at 0.5 V             7.5 - 9.5 us  0.4 Vpp at 0.8 V
* whirlo tests read each segment over its last 1 us (tests/test_squarer.py SEGMENTS).
* CLK drives a 50 fF load. The squarer's supply current is i(vdds) (negative = drawn from VDD).
* Written: sq.raw with v(clk), v(xout) and i(vdds).
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/squarer.spice
.temp {TEMP}
VDDS vdd 0 {VDD}
VEN en 0 pwl(0 0 0.5u 0 0.51u {VDD})
Vamp amp 0 pwl(0 0.4 0.5u 0.4 0.52u 0.2 2.5u 0.2 2.52u 0.3 4u 0.3 4.02u 0.4 5.5u 0.4 5.52u 0.2)
Vdc dc 0 pwl(0 0.6 5.5u 0.6 5.52u 0.5 7.5u 0.5 7.52u 0.8)
Bx xout 0 v = v(dc) + v(amp)*sin(6.283185307e6*16*time)
X1 vdd 0 en xout clk squarer
CL clk 0 50f
.control
tran 50p 9.5u 0 100p
write sq.raw v(clk) v(xout) i(vdds)
.endc
.end
