* xo_core: NMOS Pierce amplifier with PMOS current source and switched DC-bias resistor.
*
* Ports: XIN  crystal pin 1, amplifier gate (load C1 side)
*        XOUT crystal pin 2, amplifier drain (load C2 side)
*        VBP  gate of the regulated PMOS current source (input: the amplitude loop drives it;
*             VBP = VDD turns the source off; 60 uA needs VSG ~ 1.0 V, tt 27 C)
*        EN   enable, high = run: closes the DC-bias path XIN-XOUT (no DC path while disabled)
*        VDD VSS supplies (1.62-1.98 V)
*
* Sizing (f = 16 MHz, w = 2 pi f = 1.005e8 rad/s; C1 = 18 pF, C2 = 10..30 pF, C3 = 1.87 pF):
*  MN  W = 240 um, L = 0.6 um (48 fingers of 5 um): at the 0.8 mA boost gm 10.9 mS (gm_opt ~12 mS at code 0)
*      with gds 72 uS; Re(Z) -1.80 kohm with the cascoded boost (W 80 / L 0.5 gave 7.6 mS, -1.44 kohm).
*      Gate ~0.6 pF more on C1 than W 80 (C1 18.6 pF measured; the C1 bank could drop 0.6 pF). History:
*      gm needed: regulated gm ~ 3 gm_crit ~ 1 mS at ~60 uA, i.e. gm/Id ~ 17 /V (moderate inversion; the
*      weak-inversion ceiling is 1/(n UT) ~ 30 /V), and 6-10 mS at the 0.8 mA boost (gm/Id ~ 10 /V).
*      Simulated (tt 27 C, Vds 0.9 V), L = 0.5 um:  W=20: 0.90 mS @60uA, 3.7 mS @1mA;  W=40: 1.06 / 5.7 mS;
*      W=80: 1.19 / 8.4 mS;  W=120: 1.24 / 10.2 mS.  W = 80 um (16 fingers of 5 um) reaches both targets;
*      L = 0.5 um rather than 0.15 um for output resistance and lower flicker (close-in phase noise).
*      Gate area 40 um^2 ~ 0.35 pF is part of C1. VGS at 60 uA = 0.63 V sets the DC level of XIN = XOUT.
*  MP  long-L pfet_01v8 has |Vth| ~ 0.9-1.0 V; at L = 0.3 um, W = 48 um gives 60 uA at VSG ~ 1.0 V (tt),
*      leaving >= 0.6 V at VDD = 1.62 V for the loop and VSD = VDD - 0.63 V ~ 1 V in saturation.
*      Output conductance ~ 30 uS << w C2 ~ 1 mS, so it barely loads the negative resistance.
*  RB  DC bias XIN = XOUT through 1 Mohm: 1/(w C3) = 5.3 kohm << RB, so its loss across the crystal is
*      negligible; XIN settles from VSS with tau = RB C1 = 1 Mohm * 18 pF = 18 us (the XO turns on at
*      XIN ~ 0.5 V after ~ RB C1 ln(1.8/1.3) = 6 us). res_xhigh_po_0p35 ~ 7.35 kohm/um: 4 x 34 um = 1.0 Mohm.
*  SB  nfet switch in series on the XIN side (XIN DC 0.6-0.8 V, gate at VDD: Ron ~ kohm << RB); open while
*      disabled so the kick switches (xo_kick) can hold XIN = VSS and XOUT = VDD without a DC path.
.subckt xo_core XIN XOUT VBP EN VDD VSS
XMN XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=0.6 nf=48
XMP XOUT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=8
XSB XIN EN nb0 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XRB1 nb0 nb1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=34
XRB2 nb1 nb2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=34
XRB3 nb2 nb3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=34
XRB4 nb3 XOUT VSS sky130_fd_pr__res_xhigh_po_0p35 L=34
.ends xo_core
