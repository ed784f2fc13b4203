* tb_bias: PTAT bias start-up from EN, unit current, supply current on and off.
* Placeholders: MODELS NETLIST TEMP VDD (whirlo.sim); tests plant faults by pointing NETLIST at a faulted copy.
* EN is low for 5 us (disabled leakage read at 4-5 us), rises at 5 us; the unit current (one pfet_01v8
* W=1 L=4 slave into 0.8 V) and the NBIAS sink (nfet_01v8 W=1 L=4 from 0.8 V) are read at 45-50 us.
* Echoed: RESULT ioff (A, supply current disabled), ion (A, bias cell alone), iu_p / iu_n (A), tstart
* (s, EN to unit current above 90 % of its final value).
.include {MODELS}
.include {NETLIST}/ptat_bias.spice
.temp {TEMP}
VDD vdd 0 {VDD}
VEN en 0 pwl(0 0 5u 0 5.05u {VDD})
X1 vdd vss en pb nb ptat_bias
VSS vss 0 0
XPS op pb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4
VOP op 0 0.8
XNS on nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
VON vn 0 0.8
VNM vn on 0
.control
tran 10n 50u
meas tran ioff avg i(vss) from=4u to=5u
meas tran ion avg i(vss) from=45u to=50u
meas tran iup avg i(vop) from=45u to=50u
meas tran iun avg i(vnm) from=45u to=50u
let thr = 0.9*iup
meas tran tup when i(vop)=$&thr rise=1 td=5u
let ts = tup - 5u
echo "RESULT ioff $&ioff"
echo "RESULT ion $&ion"
echo "RESULT iu_p $&iup"
echo "RESULT iu_n $&iun"
echo "RESULT tstart $&ts"
.endc
.end
