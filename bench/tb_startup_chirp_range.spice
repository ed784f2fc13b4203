* tb_startup_chirp_range: frequency range of xo_chirp's sweep oscillator at one corner (static, cheap).
*
* The sweep runs from VB = 0 (enable) up to the VB where the end-of-sweep trip sets E1. This bench forces
* the cell's internal ramp node VB with a bench source (xchirp.vb, a bench-only probe of a netlist node) and
*  1. sweeps VB in DC to find the trip: RESULT vtrip (V), the VB at which E1 crosses VDD/2;
*  2. runs the ring at VB = 0: RESULT f_lo (Hz), the first frequency of the sweep;
*  3. runs the ring at VB = vtrip - {VBACK}: RESULT f_hi (Hz), about the last frequency of the sweep.
* The ring is read on its third node r3 (10 periods after 5 settling periods). The pins carry their
* loads (C1, C2 of spec/spec.toml [design] to VSS through bench capacitors); EN is high, VALR low, PBIAS
* from a bench unit master. Placeholders: {MODELS} {NETLIST} {TEMP} {VDD} {VHALF} {C1} {C2} {VBACK}.
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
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
Vvb xchirp.vb 0 dc 0

.control
dc Vvb 0 {VDD} 2m
meas dc vtrip when v(xchirp.e1)={VHALF} rise=1
echo "RESULT vtrip $&vtrip"
destroy all
alter Vvb dc=0
tran 0.1n 1.6u 0 0.2n uic
meas tran ta when v(xchirp.r3)={VHALF} rise=5
meas tran tb when v(xchirp.r3)={VHALF} rise=15
let f_lo = 10 / (tb - ta)
echo "RESULT f_lo $&f_lo"
destroy all
let vhi = vtrip - {VBACK}
alter Vvb dc=$&vhi
tran 0.1n 1.6u 0 0.2n uic
meas tran ta when v(xchirp.r3)={VHALF} rise=5
meas tran tb when v(xchirp.r3)={VHALF} rise=15
let f_hi = 10 / (tb - ta)
echo "RESULT f_hi $&f_hi"
.endc
.end
