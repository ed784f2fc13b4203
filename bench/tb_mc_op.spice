* tb_mc_op: the mismatch-sensitive offsets of the regulation and valid chain at DC, in one short deck per
* Monte Carlo seed (one mismatch draw per deck: whirlo/benches/tb_mc.py puts `.options seed` before the
* model include).
* Placeholders: MODELS NETLIST TEMP VDD (whirlo.sim).
*
* ptat_bias + rms_det with no signal at XIN (the detector is AC-coupled, so XIN's DC does not matter) give
* DET0, REF and REFV. amp_loop and valid do not see DET itself but DET plus an offset applied by ideal
* B sources (bench only), which find the DET shift each block needs to balance with its own mismatch:
*   amp_loop: DETL = DET - GL (VC - VB): the op settles at VC = VB (no current in R0, the loop's zero-error
*             point), so DETL - DET is the shift the regulation asks of the detector.
*   valid:    DETV = DET + VXV + FB GV (O2 - VDD/2). With FB = 1 the op sits on the comparator's trip (its
*             hysteresis half steered); then FB = 0 and VXV is swept downwards through a window around it,
*             DET falling, the asserting direction: valid.raw v(xv.o2), v(valid) against VXV.
* Each block has its own supply source: RESULT lines give the branch currents at the loop's balance.
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/ptat_bias.spice
.include {NETLIST}/rms_det.spice
.include {NETLIST}/amp_loop.spice
.include {NETLIST}/valid.spice
.temp {TEMP}
VDD vdd 0 {VDD}
VEN en 0 {VDD}
Vdb vdb vdd 0
Vdt vdd_d vdd 0
Vdl vdd_l vdd 0
Vdv vdd_v vdd 0
VXI xin 0 0.6
Xb vdb 0 en pb nb ptat_bias
Xd vdd_d 0 pb xin det ref refv rms_det
VFB fb 0 1
VXV xv 0 0
BL detl 0 v = v(det) - v(fb)*100*(v(xl.vc) - v(xl.vb))
BV detv 0 v = v(det) + v(xv) + v(fb)*(v(xv.o2) - {VDD}/2)
Xl vdd_l 0 en pb nb detl ref vbp amp_loop
Xv vdd_v 0 en pb nb detv refv valid valid
.control
save all @m.xl.xmd.msky130_fd_pr__pfet_01v8[id]
op
echo "RESULT det0 $&v(det)"
echo "RESULT ref $&v(ref)"
echo "RESULT refv $&v(refv)"
let x_loop = v(detl) - v(det)
let vc_vb = v(xl.vc) - v(xl.vb)
let x_mid = v(detv) - v(det)
echo "RESULT x_loop $&x_loop"
echo "RESULT vc_vb $&vc_vb"
echo "RESULT x_valid_mid $&x_mid"
echo "RESULT i_bias $&i(vdb)"
echo "RESULT i_det $&i(vdt)"
echo "RESULT i_loop $&i(vdl)"
echo "RESULT i_md $&@m.xl.xmd.msky130_fd_pr__pfet_01v8[id]"
echo "RESULT i_valid $&i(vdv)"
let xa = x_mid + 4m
let xb = x_mid - 4m
alter VFB dc = 0
dc VXV $&xa $&xb -0.1m
write valid.raw v(xv.o2) v(valid) i(vdv)
.endc
.end
