* tb_detector: DC output of the RMS detector vs the amplitude of a 16 MHz sine at XIN.
* Placeholders: MODELS NETLIST TEMP VDD (whirlo.sim); tests plant faults by pointing NETLIST at a faulted copy.
* EN rises at 0.5 us; XIN = 0.6 V + A*sin(2*pi*16 MHz*t), A stepped 0, 0.05 .. 0.45 V peak; the first step
* lasts 16 us (bias and filter start-up), the others 4 us; each is read over its last 0.5 us.
* Echoed per step k: RESULT det_k / ref_k / refv_k (V, averaged), gpp_k (peak-peak at the detector gate G1).
.include {MODELS}
.include {NETLIST}/ptat_bias.spice
.include {NETLIST}/rms_det.spice
.temp {TEMP}
VDD vdd 0 {VDD}
VEN en 0 pwl(0 0 0.5u 0 0.6u {VDD})
X1 vdd 0 en pb nb ptat_bias
Vst amp 0 pwl(
+ 0 0 16u 0 16.001u 0.05 20u 0.05
+ 20.001u 0.1 24u 0.1 24.001u 0.15 28u 0.15
+ 28.001u 0.2 32u 0.2 32.001u 0.25 36u 0.25
+ 36.001u 0.3 40u 0.3 40.001u 0.35 44u 0.35
+ 44.001u 0.4 48u 0.4 48.001u 0.45 52u 0.45)
Bx xin 0 v = 0.6 + v(amp)*sin(6.283185307e6*16*time)
X2 vdd 0 pb xin det ref refv rms_det
.control
tran 1n 52u
foreach k 0 1 2 3 4 5 6 7 8 9
let t1 = 4u*$k + 15.9u
let t0 = t1 - 0.5u
meas tran d avg v(det) from=$&t0 to=$&t1
meas tran r avg v(ref) from=$&t0 to=$&t1
meas tran rv avg v(refv) from=$&t0 to=$&t1
meas tran gpp pp v(x2.g1) from=$&t0 to=$&t1
meas tran xpp pp v(xin) from=$&t0 to=$&t1
echo "RESULT det_$k $&d"
echo "RESULT ref_$k $&r"
echo "RESULT refv_$k $&rv"
echo "RESULT gpp_$k $&gpp"
echo "RESULT xpp_$k $&xpp"
end
.endc
.end
