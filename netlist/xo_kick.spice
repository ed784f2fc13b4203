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
.ends xo_kick
