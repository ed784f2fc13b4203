* xo_chirp: chirp injection at enable (after Iguchi et al., JSSC 51(2) 2016), the pin short that biases the
* amplifier at hand-over, the disabled-state pin holds, and the VALID gate that hides the chirp from the
* clock-valid flag.
*
* Ports: XIN XOUT crystal pins; EN enable (high = run); PBIAS ptat_bias pfet mirror gate (one W=1 L=4 unit
*        ~0.2 uA; VDD while disabled); VALR clock-valid from the valid cell (raw); VALID clock-valid out (to
*        the pin and xo_ctrl); VDD VSS. Needs lg_inv, lg_inv_ll and lg_nor2_ll.
*
* Sequence after EN rises (times at tt 27 C 1.8 V; whirlo/chirp.py sizes them, docs/sizing.md):
*  0 .. t_end ~ 0.6 tau_b: CHIRP high. A three-stage RC ring oscillator (inverter -> R -> node with MiM and
*    an nfet varactor) sweeps up from ~11 MHz to ~20 MHz while the varactors' source/drain node VB rises on
*    the RC ramp RB-CB (tau_b). XIN is forced rail to rail by PA/NA from the ring phase; XOUT is forced in
*    antiphase by PB (pull-up while XIN is low) and by the core nfet (pull-down while XIN is high). The
*    crystal sees a square wave of ~4/pi VDD fundamental and gains motional current while the sweep passes
*    its series resonance: Im = V1 / (2 Lm) / sqrt(df/dt).
*  t_end (VB crosses the trip of XTP/XTN, ~VDD/2): the ring stops (stage 1 is a NOR with STOP), PA/NA/PB
*    open, and SH shorts XIN to XOUT for ~0.3 us (E1 high, E2 not yet): the core nfet is diode-connected
*    and settles at its bias with the boost already on, while the motional current rings on through SH.
*  t_end + 0.3 us (E2 high): SH opens; the boosted amplifier grows the oscillation from the injected Im.
* VALID: the detector sees the chirp's rail-to-rail XIN as a huge swing, so VALR rises during the chirp.
*   VALID = VALR and ARMED, where the latch ARMED is set once E2 is high AND VALR has been seen low (the
*   detector has recovered from the chirp), and is reset by EN low. Fallback: E3, a quarter bias unit
*   charging CT from the hand-over (~13 us at tt), also sets ARMED, so a swing that is already above the valid level
*   at hand-over (a crystal with a much smaller Lm, or the reduced-Q bench model) cannot hold VALID low
*   forever; E3 must come after the detector's recovery from the chirp (measured: tb_startup).
* Why the sweep is an RC ring with a varactor: its end frequencies are set by R and C (MiM, gate oxide),
*   so they move only ~+/-6 % over the 45 PVT corners, against ~1.6x for a current-starved ring; the
*   varactor (gate on the ring node, source/drain on VB) is in inversion over the part of the node swing
*   above VB + Vt, so raising VB lowers its average capacitance smoothly and monotonically.
* Disabled: KN holds XIN = VSS, KP holds XOUT = VDD; VB is held at VSS (NB), the ring is stopped behind its
*   header XHR, every driver is off. No DC path; pfets on the pins are L = 0.35 um and the control logic is
*   the L = 0.35 um family (lg_inv_ll, lg_nor2_ll): cell leakage 0.13 nA at tt/27C, <= 0.46 nA at every
*   27 C process corner (xo_kick: 2.2 nA at ff/27C).
* Running after hand-over: VB sits at VDD, ring (header open) and drivers static: cell supply current 0.1 nA
*   at tt/27C, 0.9 nA at ff/125C (DC); no toggling node near the pins, so no spur.
.subckt xo_chirp XIN XOUT EN PBIAS VALR VALID VDD VSS
XIE EN ENB VDD VSS lg_inv_ll
* disabled-state holds (as the former xo_kick)
XKN XIN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XKP XOUT EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1
* sweep ramp VB: RB from VDD while enabled, CB (nfet in inversion, gate on VDD) from VB to VDD, NB reset
XPB rb ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35
XRB1 rb rb1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=150
XRB2 rb1 rb2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=150
XRB3 rb2 rb3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=150
XRB4 rb3 VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=150
XCB VB VDD VB VSS sky130_fd_pr__nfet_01v8 W=10 L=10 m=10
XNB VB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* end of sweep: E1 high once VB passes the trip (~VDD/2); long L keeps the slow crossing's current small
XTP tro VB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1
XTN tro VB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1
XTI tro E1 VDD VSS lg_inv_ll
* positive feedback: once E1 is high VB is pulled to VDD, so the ring's ~10 mV ripple on VB cannot make E1 chatter
XPS VB E1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XCH ENB E1 CHIRP VDD VSS lg_nor2_ll
XST CHIRP STOP VDD VSS lg_inv_ll
* ring supply VDDR through a header that is open whenever STOP is high (disabled, and after the sweep): the
* stopped ring's off devices (lvt nfets, wide short pfets) would leak ~15 nA at ff/27C from VDD otherwise
XHR VDDR STOP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.35
* ring: stage 1 NOR(r3, STOP), stages 2-3 inverters; each drives R into a node with MiM + varactor
XA1 o1 r3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XA2 o1 STOP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XA3 oa r3 VDDR VDDR sky130_fd_pr__pfet_01v8 W=4 L=0.15
XA4 o1 STOP oa VDDR sky130_fd_pr__pfet_01v8 W=4 L=0.15
XR1 o1 r1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=35
XC1 r1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XV1 VB r1 VB VSS sky130_fd_pr__nfet_01v8 W=3 L=3
XB1 o2 r1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XB2 o2 r1 VDDR VDDR sky130_fd_pr__pfet_01v8 W=2 L=0.15
XR2 o2 r2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=35
XC2 r2 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XV2 VB r2 VB VSS sky130_fd_pr__nfet_01v8 W=3 L=3
XD1 o3 r2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XD2 o3 r2 VDDR VDDR sky130_fd_pr__pfet_01v8 W=2 L=0.15
XR3 o3 r3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=35
XC3 r3 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XV3 VB r3 VB VSS sky130_fd_pr__nfet_01v8 W=3 L=3
* phase buffer from o2 (rail to rail, sharp); on VDDR too: while it floats, CHIRP/STOP hold both predrivers off
XF1 o2 ph1 VDDR VSS lg_inv
XF2N ph ph1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XF2P ph ph1 VDDR VDDR sky130_fd_pr__pfet_01v8 W=2 L=0.15
* XIN pull-up PA: gate gpa = NAND(ph, CHIRP); series nfets slower than the parallel pfets (break before make)
XGA1 gpa ph ga VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15
XGA2 ga CHIRP VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.35
XGA3 gpa ph VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XGA4 gpa CHIRP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XPA XIN gpa VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=0.35 nf=16
* XIN pull-down NA: gate gna = NOR(ph, STOP); parallel nfets fast (NA off first), series pfets slower
XGB1 gna ph VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XGB2 gna STOP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XGB3 gb ph VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XGB4 gna STOP gb VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35
XNA XIN gna VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8
* XOUT pull-up PB while XIN is low: gpb = not NOR(XIN, STOP) (sensing XIN gives the non-overlap with the
* core nfet, which pulls XOUT down while XIN is high)
XGC1 xs XIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XGC2 xs STOP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XGC3 gc XIN VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XGC4 xs STOP gc VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.35
XGC5 gpb xs VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.35
XGC6 gpb xs VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15
XPBD XOUT gpb VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.35 nf=16
* hand-over: E2 = E1 delayed ~0.3 us (RD-CD); SHORT = E1 and not E2 closes SH across the pins
XRD1 E1 ed1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XRD2 ed1 ed VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XCD ed VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XI2 ed E2B VDD VSS lg_inv_ll
XI3 E2B E2 VDD VSS lg_inv_ll
XIE1 E1 E1B VDD VSS lg_inv_ll
XSHG E1B E2 SHORT VDD VSS lg_nor2_ll
XSH XIN SHORT XOUT VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8
* fallback timer: four series units (~50 nA) charge CT (nfet gate, ~1.9 pF) from the hand-over; reset while E2 low
XTU1 tu1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XTU2 tu2 PBIAS tu1 VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XTU3 tu3 PBIAS tu2 VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XTU4 tc PBIAS tu3 VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XCT VSS tc VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=15
XRT tc E2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT3P e3b tc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2
XT3N e3b tc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
XT3I e3b E3 VDD VSS lg_inv_ll
* VALID gate: SET = (E2 and not VALR) or E3 sets ARMED (NOR latch, reset by ENB); VALID = VALR and ARMED
XS1 E2B VALR S1 VDD VSS lg_nor2_ll
XS2 S1 E3 SETB VDD VSS lg_nor2_ll
XS3 SETB SET VDD VSS lg_inv_ll
XL1 ENB ARMB ARM VDD VSS lg_nor2_ll
XL2 SET ARM ARMB VDD VSS lg_nor2_ll
XVI VALR VALRB VDD VSS lg_inv_ll
XVO VALRB ARMB VALID VDD VSS lg_nor2_ll
.ends xo_chirp
