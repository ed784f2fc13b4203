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
* Start-up pre-charge: from 0 V one bias unit needs ~5 us to charge a gate node and its filter (~2.5 pF) to
* ~0.45 V, and the three nodes, with different capacitance, would cross (DET below REFV: a false valid). For
* ~0.6-1 us after PBIAS falls, each node gets extra pfet units in proportion to its capacitance (G1, G2 10
* units for ~2.5 pF, G3 4 units for ~1 pF) and its filter resistor is bypassed, so all three charge together
* in ~0.5 us and then relax to their bias in < 0.5 us (1/gm ~ 180 kohm at one unit). The pulse comes from a
* timer inside this cell (its ports carry no enable): one unit charges CTP; while disabled (PBIAS = VDD) MR1
* over the diode MR2 discharges it (off when enabled: PBIAS ~ VDD - 0.9 V is below two nfet thresholds).
* The precharge overshoot (n UT ln 11 on DET/REF, ln 5 on REFV) and REFV's faster relaxation both keep DET
* above REFV: the error is always in the not-valid direction.
* Capacitors: the coupler CS/CP and the replica's CR2/CQ2 (ratio and linearity matter) and the tap
* decoupling DS/DV are MiMs, drawn side by side at one edge of the cell with nothing under them (capm.10);
* the filters CF1-3 and the timer CT are MOS capacitors. DS/DV stay MiMs: VS and VSV sit at 18-37 mV, where
* a MOS capacitor to VSS is only in depletion (nfet gate on the node: 2.2-2.9 fF/um^2, 450 um^2 of gate
* and ~700 um^2 of row per 1 pF, more than the MiM's 22 x 22 um in the edge strip), and one to VDD would put
* VDD's 16 MHz ripple on M1's source only (not on the replicas'): an amplitude error of ~0.7 x ripple/A_G1,
* ~1 % per mV. C(V) from bench/tb_moscap.spice over tt, ss/sf -40 C 1.62 V, ss 125 C 1.62 V, ff/fs 125 C
* 1.98 V, ff -40 C 1.98 V (the MiMs they replace: 2 fF/um^2 * (W+0.15)(L+0.15)):
*  CF1-3  nfet_01v8 channel (S=D) on the node under a gate on VDD, strong inversion over the nodes' 0.31-0.52 V
*         (bench/tb_capnodes.spice, 8 PVT points): 947-1001 fF there (MiM 22x22: 981 fF). Identical devices on
*         DET, REF and REFV, which sit within ~40 mV of each other (C within 1 %): the three filter alike.
*         Referenced to VDD: a supply step moves the three nodes alike (common mode for the loop and valid).
*  CT     nfet_01v8 channel on TP under a gate on VDD: mean C over TP's 0-0.7 V ramp 203-208 fF (MiM 10x10
*         206 fF); the pre-charge time (EN to PC falling) moved +0.4 .. +4.5 % (0.88-1.21 us).
* Leakage: the kit model has no gate tunnelling (0 A into the gate at ff 125 C 1.98 V in tb_moscap); an
* order-of-magnitude estimate for the ~4 nm oxide at 1.8 V is below 1e-5 A/cm^2, i.e. < 0.1 pA/um^2, < 15 pA
* for the largest device here; the channel-side nodes add n+ junction leakage below the simulator's gmin
* current (~1 pA at 125 C). Both are far below one bias unit (0.2 uA).
* Mismatch (VALID threshold, kit tt_mm, 20 CI seeds, mismatch switched on per device group): DET0 - REFV
* sigma 5.05 mV, of which the diodes M1/M3 (lvt W 5 L 1: 2.44 mV each) 3.68 mV, the bias units B1/B3 (W 1
* L 4) 2.20 mV, the pnp divider 0.27 mV, ptat_bias 0.24 mV, filters and MiMs < 0.02 mV. With ~83 mV of DET
* per V pp at the threshold (window -4.1..+4.2 mV) this alone is ~0.06 V pp sigma: the threshold needs this
* term near 1 mV. Tried (not kept): diodes lvt W 14 L 7 nf 2 (98 um^2) and bias pfets W 7.5 L 12 with CP
* cut to 15 x 15 um (the coupling restored) and RC L 9.6 (the set point restored) gave DET0 - REFV 1.34 mV
* and, with the resized comparator, 0.351 V pp mean, 0.017 sigma, 0.312-0.376 over the 20 seeds; but a
* large diode on tap VS couples the 16 MHz gate signal into VS through its Cgs (VS ripple 3 % -> 11 % of
* G1's with DS 1 pF), and without the short channel's DIBL its apparent slope factor rises: n fitted
* 1.72 -> 2.48 (27 C) and 2.5+ at -40 C (test_detector holds 1.2-2.2), so regulation and readback gains move
* away from rms_sense's. W 10 L 5 (50 um^2) with DS 31 x 31 um still fitted n 2.20 at -40 C. A fix needs
* the replica offset away from the large diode's source (e.g. a larger VS decoupling or a buffered tap) or
* a larger detector signal at the threshold (coupling ratio), not only area.
.subckt rms_det VDD VSS PBIAS XIN DET REF REFV
* sensing detector
XCS XIN G1 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1
XCP G1 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XB1 G1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM1 G1 G1 VS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=1
XRF1 G1 DET VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XCF1 DET VDD DET VSS sky130_fd_pr__nfet_01v8 W=40 L=2.55 nf=8
* regulation replica (gate node loaded like G1: CS+CP to VSS)
XCR2 G2 VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1
XCQ2 G2 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XB2 G2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM2 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=1
XRF2 G2 REF VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XCF2 REF VDD REF VSS sky130_fd_pr__nfet_01v8 W=40 L=2.55 nf=8
* clock-valid replica
XB3 G3 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM3 G3 G3 VSV VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=1
XRF3 G3 REFV VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XCF3 REFV VDD REFV VSS sky130_fd_pr__nfet_01v8 W=40 L=2.55 nf=8
* offset reference: pnp emitter VE (5 units) and divider VE-RA-VS-RB-VSV-RC-VSS
XBE VE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=10
XQE VSS VSS VE sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XRA VE VS VSS sky130_fd_pr__res_xhigh_po_0p35 L=65
XRB VS VSV VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.6
XRC VSV VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=8
XDS VS VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XDV VSV VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
* start-up pre-charge timer: PC high (PCB low) until TP passes the long-L inverter's trip
XBT TP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XCT TP VDD TP VSS sky130_fd_pr__nfet_01v8 W=5 L=4.3 nf=1
XMR1 TP PBIAS MRD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMR2 MRD MRD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XTP1 PC TP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2
XTN1 PC TP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
XTP2 PCB PC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTN2 PCB PC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pre-charge sources (units in proportion to node capacitance) and filter bypasses
XPB1 P1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=10
XPS1 G1 PCB P1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPB2 P2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=10
XPS2 G2 PCB P2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPB3 P3 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=4
XPS3 G3 PCB P3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XFS1 G1 PC DET VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XFS2 G2 PC REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XFS3 G3 PC REFV VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends rms_det
