* tb_mc_op: the mismatch-sensitive offsets of the regulation and valid chain, in one short deck per Monte
* Carlo seed (one mismatch draw per deck: whirlo/benches/tb_mismatch.py puts `.options seed` before the
* model include). Placeholders: MODELS NETLIST TEMP VDD (whirlo.sim).
*
* ptat_bias + rms_det with no signal at XIN (the detector is AC-coupled, so XIN's DC does not matter) give
* DET0, REF and REFV. amp_loop and valid do not see DET itself but DET plus an offset applied by ideal
* sources (bench only), which finds the DET shift each block needs, with its own mismatch:
*   amp_loop: DETL = DET + HL. HL is an ideal integrator (CHL, BHL) of VB - VC while FB is high, so the
*     operating point sits at VC = VB (no current in R0: the loop's zero-error point); FB falls at 0.5 us
*     and HL holds. HL is the DET shift the regulation asks of the detector (RESULT x_loop).
*   valid: DETV = DET + XV_TOP - XV_SPAN * RAMP (tb_mismatch.XV_TOP_V, XV_SPAN_V), a slow downward ramp from 1 us (DET falling: the
*     asserting direction, from above any trip: the hysteresis is in its not-valid state). VALID's first
*     rise gives the assert offset. A ramp, not a DC sweep: a DC point that needs gmin stepping restarts
*     from scratch and may land on either side of the hysteresis; and not a feedback on the comparator,
*     whose hysteresis makes any such loop a relaxation oscillator.
*     Rate 0.25 mV/us: at the typical corner the trip reads -15.83 mV; a DC sweep in 0.5 mV steps put it
*     between -15.38 and -15.88 mV and a 0.4 mV/us ramp at -15.91 mV: lag < 0.3 mV (< 4 mV of XIN swing).
* Each block has its own supply source; currents are read at 0.4 us (loop balanced, VALID low) and at the
* end (VALID high). One transient, no `alter`: re-solving an altered circuit from scratch diverged in the
* kit resistor model for some seeds.
* Written: mc.raw with time, v(valid), v(hl), xv_applied (= DETV - DET), the block supply currents, and the
* core-mirror diode current of amp_loop (@m.xl.xmd...[id]).
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/ptat_bias.spice
.include {NETLIST}/rms_det.spice
.include {NETLIST}/amp_loop.spice
.include {NETLIST}/valid.spice
.temp {TEMP}
* straight to gmin stepping: a first plain Newton attempt from zero hit a singular matrix in the kit
* resistor model for some seeds (recovered, but the runner rightly treats the message as a failure)
.options noopiter
VDD vdd 0 {VDD}
VEN en 0 {VDD}
Vdb vdb vdd 0
Vdt vdd_d vdd 0
Vdl vdd_l vdd 0
Vdv vdd_v vdd 0
VXI xin 0 0.6
Xb vdb 0 en pb nb ptat_bias
Xd vdd_d 0 pb xin det ref refv rms_det
VFB fb 0 pwl(0 1 0.5u 1 0.51u 0)
CHL hl 0 1p
* RHL keeps the DC matrix regular; its 40 fA at 40 mV moves the balance by ~4 uV of VC - VB
RHL hl 0 1T
BHL 0 hl i = v(fb)*10n*(v(xl.vb) - v(xl.vc))
BL detl 0 v = v(det) + v(hl)
VRAMP ramp 0 pwl(0 0 1u 0 241u 1)
BV detv 0 v = v(det) + {XV_TOP} - {XV_SPAN}*v(ramp)
Xv vdd_v 0 en pb nb detv refv valid valid
Xl vdd_l 0 en pb nb detl ref vbp amp_loop
.control
save all @m.xl.xmd.msky130_fd_pr__pfet_01v8[id]
tran 100n 241u 0 100n
meas tran det0 find v(det) at=0.4u
meas tran ref find v(ref) at=0.4u
meas tran refv find v(refv) at=0.4u
meas tran x_loop find v(hl) at=0.4u
let vc_vb = v(xl.vc) - v(xl.vb)
meas tran vc_vb_hold find vc_vb at=0.9u
let xv_applied = v(detv) - v(det)
let i_bias = -i(vdb)
let i_det = -i(vdt)
let i_loop = -i(vdl)
let i_valid = -i(vdv)
let i_md = @m.xl.xmd.msky130_fd_pr__pfet_01v8[id]
echo "RESULT det0 $&det0"
echo "RESULT ref $&ref"
echo "RESULT refv $&refv"
echo "RESULT x_loop $&x_loop"
echo "RESULT vc_vb_hold $&vc_vb_hold"
write mc.raw v(valid) v(hl) xv_applied i_bias i_det i_loop i_valid i_md
.endc
.end
