* xo_kick: disable-state holds and the enable kick: a rail-to-rail reversal of the crystal voltage, then a
* pin short at about half a period that both adds a second in-phase step and biases the amplifier in ns.
*
* Ports: XIN XOUT crystal pins; EN enable (high = run); ENB its complement (drives XP1, ~80 fF); VDD VSS.
* Needs lg_inv (netlist/lg_inv.spice).
* Disabled: KN holds XIN = VSS, KP holds XOUT = VDD (V(XIN)-V(XOUT) = -VDD); no DC path (XP1 off, the short's
*   XN1 off, core/boost sources off), only leakage.
* EN rises (t = 0): XP1 (gate ENB) with XP2 (gate d1, still low) pulls XIN to VDD in ~5 ns (18 pF, ~5 mA);
*   the core nfet then pulls XOUT to VSS: the crystal voltage steps -VDD -> +VDD (dV = 3.6 V at 1.8 V).
* t = tau1 ~ 31 ns ~ T/2 (d1 = EN through XR1 214 kohm into XC1 0.21 pF, 0.69 RC, two inverters): XP2 opens,
*   XN1 closes; XN2 (gate d2b, high until tau2) is on, so XIN and XOUT are shorted: the amplifier is
*   diode-connected and settles to its bias point in ns; the crystal voltage steps +VDD -> 0. Half a period
*   after the first step this step adds in phase: Im0 = sqrt(Cm/Lm) |3.6 + 1.8| V (any tau1 in T/4..3T/4 keeps
*   > 4 V). Measured (tt, q 100): 89.1 uA against 89.0 uA from the pin-voltage spectrum (test_bench_core),
*   2.8x a plain 1.8 V step.
* t = tau2 ~ 0.9 us (d2b = inverted EN through XR2A-D 1.8 Mohm into XC2 0.81 pF): XN2 opens; the boost has
*   reached its current by then, so the released amplifier is at its start-up bias and grows at once. The
*   short's ~100 ohm costs 12 % of Im at q 100 (0.1 % at full Q; whirlo/startup_pred.py scales it).
* Leakage: every pfet that stays off on a crystal pin while running is L = 0.35 um. At L = 0.15 um the
*   W 40 pull-up leaked 0.84 uA at ff/125C (VSG = 0) into XIN, which the 1 Mohm bias resistor turned into a
*   0.8 V offset between XIN and XOUT (XOUT at 46 mV, Re Z positive); at L = 0.35 um it leaks 14 pA. The
*   pull-ups are widened to W 96 to keep the ~5 ns edge (pfet current ~ 1/2.3 at the longer L).
* EN falls: holds close; d1 and d2b follow after tau1/tau2, never both making the short with XP1 on.
.subckt xo_kick XIN XOUT EN ENB VDD VSS
XKN XIN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XKP XOUT EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1
XP1 nk ENB VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=0.35 nf=16
XP2 XIN d1 nk VDD sky130_fd_pr__pfet_01v8 W=96 L=0.35 nf=16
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
