* valid: clock-valid comparator with hysteresis on the detector output, with start-up blanking (one cell).
*
* Ports: VDD VSS, EN (high = run), PBIAS / NBIAS (ptat_bias unit mirror gates, ~0.2 uA per unit),
*   DET  filtered sensing detector output (falls as the XIN amplitude grows, rms_det.spice),
*   REFV valid replica output (DET = REFV at ~0.34 Vpp at XIN),
*   VALID logic output (VDD/VSS): high while DET < REFV, the blanking time after EN has passed and EN is
*         high; low at once when EN is low (NOR with ENB); goes to xo_ctrl DETOK.
* Stage 1: PMOS pair (inputs ~0.3-0.5 V, so PMOS input keeps the tail in saturation), tail 4 units, weak
* inversion; DET on the mirror-diode side, so DET < REFV pulls O1 low.
* Offset (the VALID threshold's budget): at the threshold DET sits only ~15 mV above REFV and the detector law
* gives ~83 mV of DET per V pp at XIN there, so 1 mV of input offset moves the threshold ~12 mV pp and the
* 0.30-0.40 Vpp window is -4.1..+4.2 mV. The kit draws each mismatch term once per instance, sigma(Vth) =
* A/sqrt(W*L) with W the instance's W (pfet A 5.86 mV um, nfet 3.36 mV um times a narrow-width factor): an m=
* array shares one draw (the kit's xschem symbols pass mult=m for that; these netlists do not). The pair was
* W 0.42 L 1 m 20: 9.0 mV per side, comparator offset sigma 11.5 mV over the 20 CI seeds (tt_mm), the largest
* term of the threshold's 0.178 V pp sigma. Now each side is one device of 20 fingers W 2 L 2 (80 um^2:
* 0.65 mV), MA2 one such finger (1/20 of MA, as the m=1 unit was), and the mirror M3 M4 W 4 L 16 (64 um^2,
* 0.43 mV, W/L as before so D1 and the dummy diode's level are unchanged). Measured (20 seeds): comparator
* offset sigma 1.06 mV, mean +0.8 mV (systematic); the mirror alone 0.60 mV (W 1 L 4: 2.86 mV), stage 2 and
* tail 0.04 mV. A 160 um^2 pair (W 80, fingers of 4) read 0.86 mV but its gate load on DET and REFV slowed
* VALID past tests/test_valid.py's windows (not high through a high window at tt; the no-hysteresis fault
* no longer caught), so the pair stays at 80 um^2. Cost: pair and mirror gates 160 + 128 um^2 (was 17 + 8);
* the cell 45.5 x 36 -> 67.4 x 41.3 um (1636 -> 2782 um^2), redrawn narrow for plate C2P with the pair over
* four rows: 40.5 x 61.1 um (2476 um^2, whirlo/layout/valid.py).
* Stage 2: nfet N2 with a 1-unit PMOS load, O2 high when O1 low.
* Hysteresis: an 11th unit device MA2 on the DET side is steered into the mirror diode D1 while VALID is high
* and to a dummy diode otherwise, so the trip moves from DET = REFV (asserting) to DET - REFV = n*UT*ln(1.1)
* ~3.2 mV at 27 C (deasserting). n*UT scales like the detector's own Bessel-law slope, so in XIN swing the
* hysteresis is ~35 mV at every temperature, and the deassert level stays above 0.25 Vpp, where DET sits
* only ~7 mV above REFV. (A current-sink hysteresis at O1 measured ~20 mV of DET: it latched forever.)
* Blanking: rms_det pre-charges DET, REF and REFV within ~1 us of the bias start (its own timer) and keeps
* DET above REFV while they settle, but in the first ~0.2 us (bias starting, nodes near 0 V) the comparator
* has no valid input. Half a unit (two unit pfets in series, PTAT like the detector's charging) ramps CT from
* 0 V; VALID is enabled once TB passes the long-L inverter's trip (~2 us after EN). CT is
* discharged by ENB. (Before the pre-charge this timer had to cover ~15 us of detector settling, which held
* the boost on long after the swing was valid: a 1.8 Vpp overshoot at q_scale 100.)
* CT is a MOS capacitor (no MiM in the cell: the top places it under the load bank's MiMs): nfet_01v8 channel
* (S=D) on TB under a gate on VDD, in strong inversion over TB's 0-0.7 V ramp; mean C over the ramp 201-208 fF
* over corners (bench/tb_moscap.spice), the 10 x 10 um MiM it replaces was 206 fF; the blanking time (EN to
* TBB falling) moved -0.9 .. +0.7 % (1.75-2.30 us, bench/tb_capnodes.spice). W=1 fingers keep it in the
* cell's low rows.
.subckt valid VDD VSS EN PBIAS NBIAS DET REFV VALID
XIE EN ENB VDD VSS lg_inv
* stage 1
XT TL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=4
XMA D1 DET TL VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=20
XMA2 X2 DET TL VDD sky130_fd_pr__pfet_01v8 W=2 L=2
XMB O1 REFV TL VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=20
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XM4 O1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
* hysteresis steering of MA2: into D1 while valid (VB high), otherwise into the dummy diode DD, which holds X2
* near D1's level: steering from VSS instead kicked D1 down at each assert and made VALID chatter (ss 125 C)
XSH X2 VB D1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSL X2 VB0 DD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XDD DD DD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* stage 2
XL O2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XN2 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=1
XI1 O2 O3 VDD VSS lg_inv
* start-up blanking timer: TB ramps on CT; RUN = NOR(TBB, ENB) high once the time has passed and EN is high
XBT1 BT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XBT2 TB PBIAS BT VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XCT TB VDD TB VSS sky130_fd_pr__nfet_01v8 W=2 L=10.9 nf=2
XRT TB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP TBB TB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2
XTN TBB TB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
XNR1 TBB ENB RUN VDD VSS lg_nor2
XIR RUN RUNB VDD VSS lg_inv
* output: VALID = NOR(O3, RUNB); VB0/VB drive the hysteresis steering
XNR O3 RUNB VALID VDD VSS lg_nor2
XI2 VALID VB0 VDD VSS lg_inv
XI3 VB0 VB VDD VSS lg_inv
.ends valid
