* rms_det: RMS (square-law / Bessel-law) amplitude detector for XIN, with matched replicas (one cell).
*
* Ports: VDD VSS, PBIAS (from ptat_bias; VDD when disabled, which turns every branch off),
*   XIN   sensed node (16 MHz, DC ~0.4-0.7 V, 0.2-0.4 V peak when regulated),
*   DET   sensing detector output, filtered DC (V),
*   REF   regulation replica output (no signal; source on tap VS), loop target: DET = REF,
*   REFV  clock-valid replica output (source on tap VSV, lower), valid when DET > REFV.
*
* Sensing: MiM coupler CS (0.47 pF) over CP (1 pF) divides XIN by A_CP ~ 1/3 (thesis eq. 3.14) into G1,
* a diode-connected nfet_01v8_lvt in weak inversion fed by one bias unit (0.2 uA). At 0.2 uA 1/gm ~ 170 kohm,
* while 1/(w*(CS+CP)) at 16 MHz is ~ 7 kohm, so the divider holds (the thesis's fF coupler would not).
* Keeping the mean current fixed, G1 rises by n*UT*ln(I0(A/(n*UT))) (A = peak at G1): A^2/(4nUT) when small,
* towards A when large. RF1/CF1 (0.5 Mohm, 1 pF, corner 0.3 MHz) remove the 16 MHz ripple.
* Replicas: same device, bias and filter, no signal; their sources sit on taps of a divider across a
* pnp_05v5 emitter (CTAT Veb) that also carries the replica currents (PTAT*R): V_tap falls with T so
* that n*UT*ln(I0(A/(n*UT))) = V_tap holds at a nearly constant A (a PTAT-only offset would let A grow as T).
* MiM CS is part of the XIN load: ~0.47 pF in series with ~1 pF, ~0.32 pF to VSS seen from XIN.
.subckt rms_det VDD VSS PBIAS XIN DET REF REFV
* sensing detector
XCS XIN G1 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1
XCP G1 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XB1 G1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM1 G1 G1 VS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=1
XRF1 G1 DET VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XCF1 DET VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
* regulation replica (gate node loaded like G1: CS+CP to VSS)
XCR2 G2 VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1
XCQ2 G2 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XB2 G2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM2 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=1
XRF2 G2 REF VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XCF2 REF VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
* clock-valid replica
XB3 G3 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM3 G3 G3 VSV VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=1
XRF3 G3 REFV VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XCF3 REFV VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
* offset reference: pnp emitter VE (5 units) and divider VE-RA-VS-RB-VSV-RC-VSS
XBE VE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=10
XQE VSS VSS VE sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XRA VE VS VSS sky130_fd_pr__res_xhigh_po_0p35 L=65
XRB VS VSV VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.6
XRC VSV VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=8
XDS VS VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XDV VSV VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
.ends rms_det
