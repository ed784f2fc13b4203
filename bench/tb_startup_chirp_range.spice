* tb_startup_chirp_range: frequency range of xo_chirp's sweep oscillator at one corner (cheap: {TR} of ring).
*
* In the block the sweep runs from VB = 0 (enable) to the VB at which the end-of-sweep trip sets E1, on an
* RC ramp of ~44 us. Here a bench source forces the cell's internal ramp node VB (xchirp.vb, a bench-only
* probe of a netlist node; it overrides the cell's own ramp and the trip's positive feedback) from 0 to VDD
* in {TR}: the ring's period (~60 ns) is far shorter, so it follows VB quasi-statically. Python reads the
* ring frequency versus VB from r3's rising crossings and the trip from E1 (whirlo/benches/chirp_range.py).
* The pins carry bench loads {C1} and {C2} to VSS; EN is high, VALR low, PBIAS from a bench unit master.
* Output: range.raw with v(xchirp.r3), v(xchirp.vb), v(xchirp.e1).
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/lg_inv_ll.spice
.include {NETLIST}/lg_nor2_ll.spice
.include {NETLIST}/xo_chirp.spice
.temp {TEMP}

Vdd vdd 0 {VDD}
Ven en 0 {VDD}
Vvr valr 0 0
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4
Ipb pbias 0 0.2u
Xchirp xin xout en pbias valr valid vdd 0 xo_chirp
C1 xin 0 {C1}
C2 xout 0 {C2}
Vvb xchirp.vb 0 pwl(0 0 {TR} {VDD})

.control
save v(xchirp.r3) v(xchirp.vb) v(xchirp.e1)
tran 0.2n {TR} 0 0.5n
write range.raw v(xchirp.r3) v(xchirp.vb) v(xchirp.e1)
.endc
.end
