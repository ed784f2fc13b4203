* tb_trim_sw: the load bank's top-plate trim switches (netlist/trim_sw.spice with netlist/cap_bank.spice).
*
* 1. ron: XOUT swept over its operating range (DC 0.4-0.65 V, crest ~1.1 V) with bit 4 closed and 10 uA
*    pulled out of NT4: Ron4 = (V(XOUT) - V(NT4)) / 10 uA. Beside it the switch this one replaced: an
*    nfet_01v8 W 0.84 um * 16 (nf 8) from VSS to a plate's bottom, gate at VDD (the old bit 4), as the
*    budget reference at the same corner.
* 2. open: every bit open, XOUT at {VDC} DC, NT4 and NT0 started at 0 V: the bleed must bring an open
*    plate to XOUT's DC level (tau ~ 5 us); then {AMP} V of 16 MHz on XOUT: the open plates must stay at
*    that level, inside the rails (the gate's junctions must never forward-bias).
* 3. large: bit 4 closed, XOUT = {VDC} + {AMP} sin(16 MHz): the current into XOUT over the last cycles
*    (Python takes its fundamental: C and G of the closed bit at full swing, less code 0's). Beside it the
*    replaced bit 4 (a plate of T4's size over the old bottom-plate switch) on the same sine, as the
*    budget reference.
* 4. small: AC at the same operating point (small-signal C and G), the reference for 3.
* 5. resid: every bit open, AC at XOUT: C of the bank at code 0 (c0, g0) less a bare C2P plate = what
*    the open switches add to XOUT (the spec's c_dev_xout_f holds it).
* Placeholders: {MODELS} {NETLIST} {TEMP} {VDD} {VDC} {AMP} {C2P_W} {C2P_L} {T4_W} {T4_L}; {OPEN} {LARGE}
* (1 or 0) run or skip parts 2 and 3-4 (a planted fault needs only the part that catches it).
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/cap_bank.spice
.include {NETLIST}/trim_sw.spice
.include {NETLIST}/xo_load.spice
.temp {TEMP}
.param vdc={VDC} amp={AMP}

Vdd vdd 0 {VDD}
Vxo xout 0 dc {VDC} sin({VDC} {AMP} 16e6) ac 1
Vxi xin 0 dc {VDC}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
X1 xin xout g0 g1 g2 g3 g4 0 vdd xo_load
Iron x1.nt4 0 0
* the replaced bottom-plate switch of bit 4 (reference)
XREF nref vdd 0 0 sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=8
Iref 0 nref 10u
* the replaced bit 4 on the same sine: plate top driven, bottom through the old switch to VSS
Vxr xr 0 dc {VDC} sin({VDC} {AMP} 16e6)
XCR xr nrb sky130_fd_pr__cap_mim_m3_1 W={T4_W} L={T4_L} m=1
XSR nrb vdd 0 0 sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=8
* a bare C2P plate for the residual
Vc2 c2 0 dc {VDC} ac 1
XC2 c2 0 sky130_fd_pr__cap_mim_m3_1 W={C2P_W} L={C2P_L} m=1

.control
* 5. residual C at code 0
op
ac lin 1 16e6 16e6
let c0 = -imag(i(vxo)) / (2 * pi * 16e6)
let g0 = -real(i(vxo))
let cres = c0 + imag(i(vc2)) / (2 * pi * 16e6)
echo "RESULT c0 $&c0"
echo "RESULT g0 $&g0"
echo "RESULT cres $&cres"
if {OPEN} > 0
* 2. open bits from 0 V, XOUT at its DC level
alter @vxo[sin] = [ {VDC} 0 16e6 ]
alter @vxr[sin] = [ {VDC} 0 16e6 ]
tran 100n 30u uic
meas tran nt4_end avg v(x1.nt4) from=29u to=30u
meas tran nt0_end avg v(x1.nt0) from=29u to=30u
echo "RESULT nt4_end $&nt4_end"
echo "RESULT nt0_end $&nt0_end"
*    then the swing on XOUT (the plates start where the bleed holds them)
alter @vxo[sin] = [ {VDC} {AMP} 16e6 ]
tran 0.5n 0.5u
meas tran nt4_min min v(x1.nt4)
meas tran nt4_max max v(x1.nt4)
meas tran nt0_min min v(x1.nt0)
meas tran nt0_max max v(x1.nt0)
echo "RESULT nt4_min $&nt4_min"
echo "RESULT nt4_max $&nt4_max"
echo "RESULT nt0_min $&nt0_min"
echo "RESULT nt0_max $&nt0_max"
end
if {LARGE} > 0
* 3. bit 4 closed, full swing
alter @vg4[dc] = {VDD}
alter @vxr[sin] = [ {VDC} {AMP} 16e6 ]
tran 0.5n 0.75u 0.25u
linearize
write large.raw v(xout) i(vxo) v(xr) i(vxr)
* 4. small signal at the same operating point
op
ac lin 1 16e6 16e6
let csmall = -imag(i(vxo)) / (2 * pi * 16e6)
let gsmall = -real(i(vxo))
echo "RESULT csmall $&csmall"
echo "RESULT gsmall $&gsmall"
end
* 1. Ron over XOUT
alter @vg4[dc] = {VDD}
alter @vxo[sin] = [ {VDC} 0 16e6 ]
alter @iron[dc] = 10u
dc vxo 0.3 1.2 0.05
let ron4 = (v(xout) - v(x1.nt4)) / 10u
let rref = v(nref) / 10u
write ron.raw ron4 rref
.endc
.end
