* rms_sense: one RMS (Bessel-law) sensing detector, without replicas: the sensing half of rms_det as its own cell.
*
* Ports: VDD VSS, PBIAS (from ptat_bias; VDD when disabled, which turns the branch off),
*   IN   sensed node (16 MHz; in the top cell XOUT, 0.35-1.2 Vpp over the trim codes),
*   OUT  filtered DC output (V): falls by n*UT*ln(I0(A/(n*UT))) as the peak A at the diode gate grows.
*
* Use: the trim readback (thesis Ch. 3.5, PSIV: detector voltages at two nodes read against each other).
* With XIN regulated, the XOUT amplitude goes about as C1/C2, so OUT read against rms_det's DET steps once
* per trim code. Same coupler, diode, bias unit and filter as rms_det's sensing half (CS 15 x 15 um over
* CP 22 x 22 um, A_CP ~ 1/3; lvt W 5 L 1 at one 0.2 uA unit; 0.5 Mohm / 1 pF filter), so the two detectors
* match and their difference reads the amplitude ratio without a separate calibration of each gain.
* Differences from rms_det's sensing half, and why:
*  - diode source on VSS, not on the pnp divider tap VS: the readback needs no temperature-shaped offset,
*    only the code-to-code change (the offset between OUT and DET is common to every code);
*  - no start-up pre-charge: the readback is taken in steady state; from 0 V one unit charges the gate and
*    filter (~2.5 pF) in ~5 us, far inside any trim-read sequence.
* Load on IN: CS in series with CP, ~0.32 pF to VSS (part of C2 at every code).
.subckt rms_sense VDD VSS PBIAS IN OUT
XCS IN G1 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1
XCP G1 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XB1 G1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=1
XRF1 G1 OUT VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XCF1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
.ends rms_sense
