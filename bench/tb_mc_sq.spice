* tb_mc_sq: CLK duty of the squarer for one Monte Carlo seed (whirlo/benches/tb_mismatch.py puts
* `.options seed` before the model include): an ideal 16 MHz sine of {XPP} V peak-peak at 0.6 V DC on XOUT,
* EN high from the operating point (the input bias settles in ~0.3 us), CLK into 50 fF.
* Placeholders: MODELS NETLIST TEMP VDD (whirlo.sim), XPP.
* Written: sq.raw with v(clk) and i(vds) (negative = drawn from VDD) over 2 us; read over the last 1 us.
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/squarer.spice
.temp {TEMP}
VDS vdd 0 {VDD}
VEN en 0 {VDD}
Bx xout 0 v = 0.6 + {XPP}/2*sin(6.283185307e6*16*time)
X1 vdd 0 en xout clk squarer
CL clk 0 50f
.control
tran 100p 1.5u 0 100p
write sq.raw v(clk) i(vds)
.endc
.end
