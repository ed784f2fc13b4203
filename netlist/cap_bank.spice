* cap_bank: Pierce load capacitors: C1 on XIN (fixed), C2 on XOUT (fixed part + 5-bit binary trim).
*
* Ports: XIN XOUT crystal pins; G0..G4 trim-bit switch gates (high = bit's capacitor connected to VSS;
*        the control logic holds them low while the boost is on, so start-up sees code 0); VSS ground.
*
* MiM model: C = 2 fF/um^2 * (W + 0.15 um)(L + 0.15 um) (kit's sw_cap_mim_ca and _dw).
*  C1 = 20 units of 20 x 20 um = 20 * 2 fF * 20.15^2 = 16.24 pF; with the 1.5 pF pad/board and ~0.4 pF of
*       core gate this makes the 18 pF total of the design decision. Bottom plates (met3) on VSS: their
*       substrate parasitic is then shorted, not added to the crystal load.
*  C2F = 10 units of 20 x 20 um = 8.12 pF fixed (with pad and drains ~ 10 pF at code 0: the start-up load).
*  Trim LSB = one 18 x 18 um unit = 2 fF * 18.15^2 = 0.659 pF; bit k = 2^k units (k = 0..4), code 31 adds
*       20.4 pF. Top plate (capm) on XOUT, bottom plate on the switch, so an open bit leaves only
*       C_unit in series with the small switch-node parasitic on XOUT.
*  Switches: a bit's loss is set by w Ron Cbit; Ron (nfet, VGS = 1.8 V) ~ 4 kohm um / W. Bit 4 (10.5 pF,
*       1/(w C) = 0.95 kohm) with W = 13.44 um gives Ron ~ 40 ohm, Q = 1/(w Ron C) ~ 24. All bits scale
*       W = 0.84 um * 2^k with the capacitance, so every bit has the same Q.
.subckt cap_bank XIN XOUT G0 G1 G2 G3 G4 VSS
XC1 XIN VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=20
XC2F XOUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=10
XCT0 XOUT nt0 sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=1
XCT1 XOUT nt1 sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=2
XCT2 XOUT nt2 sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=4
XCT3 XOUT nt3 sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=8
XCT4 XOUT nt4 sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=16
XS0 nt0 G0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XS1 nt1 G1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XS2 nt2 G2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=2
XS3 nt3 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=4
XS4 nt4 G4 VSS VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=8
.ends cap_bank
