* tb_capnodes: DC levels of the nodes that carry rms_det's, valid's and xo_boost's capacitors, through the
* real bias (the operating range a MOS capacitor on them must hold its value over).
* Placeholders: MODELS NETLIST TEMP VDD (whirlo.sim).
* EN rises at 0.5 us. XIN = 0.6 V + A sin(2 pi 16 MHz t), A = 0 until 16 us, then 0.3 V peak (about the
* regulated swing) until 20 us; the boost is on (BOOST high, XOUT held at 0.6 V).
* Echoed: RESULT <node>_0 / <node>_1 (V, mean over 15.5-16 us, no swing / 19.5-20 us, swing) for det ref
* refv vs vsv (rms_det), gb and vbm (xo_boost); RESULT tp_trip / tb_trip (V, input of rms_det's and valid's
* timer inverters when their outputs cross VDD/2) and t_tp / t_tb (s, from EN).
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/ptat_bias.spice
.include {NETLIST}/rms_det.spice
.include {NETLIST}/valid.spice
.include {NETLIST}/xo_boost.spice
.temp {TEMP}
VDD vdd 0 {VDD}
VEN en 0 pwl(0 0 0.5u 0 0.6u {VDD})
Vamp amp 0 pwl(0 0 16u 0 16.001u 0.3)
Bx xin 0 v = 0.6 + v(amp)*sin(6.283185307e6*16*time)
Vx xout 0 0.6
X1 vdd 0 en pb nb ptat_bias
X2 vdd 0 pb xin det ref refv rms_det
X3 vdd 0 en pb nb det refv valid valid
X4 xin xout en nb vdd 0 xo_boost
.control
tran 2n 20u
meas tran det_0 avg v(det) from=15.5u to=16u
meas tran det_1 avg v(det) from=19.5u to=20u
echo RESULT det_0 $&det_0
echo RESULT det_1 $&det_1
meas tran ref_0 avg v(ref) from=15.5u to=16u
meas tran ref_1 avg v(ref) from=19.5u to=20u
echo RESULT ref_0 $&ref_0
echo RESULT ref_1 $&ref_1
meas tran refv_0 avg v(refv) from=15.5u to=16u
meas tran refv_1 avg v(refv) from=19.5u to=20u
echo RESULT refv_0 $&refv_0
echo RESULT refv_1 $&refv_1
meas tran vs_0 avg v(x2.vs) from=15.5u to=16u
meas tran vs_1 avg v(x2.vs) from=19.5u to=20u
echo RESULT vs_0 $&vs_0
echo RESULT vs_1 $&vs_1
meas tran vsv_0 avg v(x2.vsv) from=15.5u to=16u
meas tran vsv_1 avg v(x2.vsv) from=19.5u to=20u
echo RESULT vsv_0 $&vsv_0
echo RESULT vsv_1 $&vsv_1
meas tran gb_0 avg v(x4.gb) from=15.5u to=16u
meas tran gb_1 avg v(x4.gb) from=19.5u to=20u
echo RESULT gb_0 $&gb_0
echo RESULT gb_1 $&gb_1
meas tran vbm_0 avg v(x4.vbm) from=15.5u to=16u
meas tran vbm_1 avg v(x4.vbm) from=19.5u to=20u
echo RESULT vbm_0 $&vbm_0
echo RESULT vbm_1 $&vbm_1
let half = {VDD} / 2
meas tran t_tp when v(x2.pc) = $&half fall=1
meas tran tp_trip find v(x2.tp) when v(x2.pc) = $&half fall=1
meas tran t_tb when v(x3.tbb) = $&half fall=1
meas tran tb_trip find v(x3.tb) when v(x3.tbb) = $&half fall=1
echo RESULT tp_trip $&tp_trip
echo RESULT tb_trip $&tb_trip
echo RESULT t_tp $&t_tp
echo RESULT t_tb $&t_tb
.endc
.end
