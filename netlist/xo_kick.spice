* xo_kick: disable-state hold switches that pre-charge the crystal for an enable-step kick.
*
* Ports: XIN XOUT crystal pins; EN enable (high = run); ENB its complement; VDD VSS supplies.
* While disabled (EN low, ENB high) XIN is held at VSS and XOUT at VDD, so the crystal holds 1.8 V. At enable
* both switches open; when the amplifier turns on, XOUT falls towards the bias point and the change of
* voltage across the crystal excites its motional arm (dQ = Cm dV; the motional current starts at
* ~ dV sqrt(Cm/Lm) = 1 V * sqrt(1.78 fF / 55.6 mH) = 0.18 uA, far above the noise floor).
* There is no DC path while disabled: the core's bias resistor is opened by its EN switch, the core
* NMOS has VGS = 0 and the PMOS sources have VSD = 0. The switches only fight leakage, so they are
* minimum devices (W 0.42 / 0.84 um, L 0.15 um; hold resistance ~ 10 kohm, 18 pF pin settles in < 1 us);
* off-state leakage of such a device is < 1 nA at 125 C, far below the 50 nA budget.
.subckt xo_kick XIN XOUT EN ENB VDD VSS
XKN XIN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XKP XOUT EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XP1 nk ENB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8
XP2 XIN d1 nk VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8
XN1 XIN d1 ns VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8
XN2 ns d2b XOUT VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8
XR1 EN e1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=29
XC1 e1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XI1 e1 d1b VDD VSS lg_inv
XI2 d1b d1 VDD VSS lg_inv
XR2A EN e2a VSS sky130_fd_pr__res_xhigh_po_0p35 L=61
XR2B e2a e2b VSS sky130_fd_pr__res_xhigh_po_0p35 L=61
XR2C e2b e2c VSS sky130_fd_pr__res_xhigh_po_0p35 L=61
XR2D e2c e2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=61
XC2 e2 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1
XI3 e2 d2b VDD VSS lg_inv
.ends xo_kick
