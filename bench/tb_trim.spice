* tb_trim: small-signal impedance Zc(f) across XIN-XOUT at the regulated operating point, for every trim code.
*
* As tb_negres, the crystal's motional arm is replaced by a 1 A AC current source into XIN (out of XOUT), so
* Zc = V(XIN) - V(XOUT) is what the motional arm sees: core at its regulated bias (boost OFF, core PMOS at
* {IREG} through a bench mirror master), chirp cell (post-sweep), load bank, the crystal's C0 and 1.0 pF of wiring
* across the pins, 1.5 pF pad/board to ground per pin. The motional arm (Lm, Cm) is applied in Python
* (whirlo/oscfreq.py), so one deck serves every crystal.
* The 32 codes run in one session: the trim gate sources are altered in a .control loop (the models and the
* netlist are parsed once), one narrow AC sweep per code around 16 MHz.
* Placeholders: {MODELS} {NETLIST} {TEMP} {VDD} {C0} (F), {IREG} (A), {IBST} (A, boost reference; the boost
* is off so it only sets the idle NBIAS node), {FLO} {FHI} (Hz, AC sweep), {NPTS} (AC points).
* Outputs: trim<code>.raw (frequency, v(xin), v(xout)) for code 0..31; RESULT vxin<code> / vxout<code> (V):
* the DC pins at each code, for the non-physical-operating-point guard.
.include {MODELS}
.include {NETLIST}/xo_core.spice
.include {NETLIST}/xo_boost.spice
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/lg_inv_ll.spice
.include {NETLIST}/lg_nor2_ll.spice
.include {NETLIST}/xo_chirp.spice
.include {NETLIST}/cap_bank.spice
.include {NETLIST}/trim_sw.spice
.include {NETLIST}/xo_load.spice
.temp {TEMP}
* Operating point by optran (pseudo-transient from power-down): see tb_negres.spice for the false root of
* the xhigh_po voltage coefficient that a plain Newton run can land on.

Vdd vdd 0 {VDD}
Ven en 0 {VDD}
Venb enb 0 0
Vbst boost 0 0
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0

* bench bias (as tb_negres): a 1:1 master of the core PMOS sets VBP for IREG; NBIAS master for IBST
Vddb vddb 0 {VDD}
XMPM vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=8
Ireg vbp 0 {IREG}
XMNM nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=50
Ibs vddb nbias {IBST}

Xcore xin xout vbp en vdd 0 xo_core
Xboost xin xout boost nbias vdd 0 xo_boost
* chirp cell: at the DC point its ramp VB sits at VDD, so the sweep is over, the ring stopped and every pin
* driver and the pin short open (the post-hand-over state); it loads the pins as in the top cell
Vvr valr 0 0
XMPB pbias pbias vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=4
Ipb pbias 0 0.2u
Xchirp xin xout en pbias valr valid vdd 0 xo_chirp
Xload xin xout g0 g1 g2 g3 g4 0 vdd xo_load

* crystal C0 and wiring across the pins, pad/board to ground (ideal: bench only)
Cx0 xin xout {C0}
Cw xin xout 1p
Cp1 xin 0 1.5p
Cp2 xout 0 1.5p
Iz xout xin dc 0 ac 1

.control
optran 0 0 1 100n 10u 0
let code = 0
while code < 32
  let rest = code
  let b0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b3 = rest - 2*floor(rest/2)
  let b4 = floor(rest/2)
  alter @vg0[dc] = b0 * {VDD}
  alter @vg1[dc] = b1 * {VDD}
  alter @vg2[dc] = b2 * {VDD}
  alter @vg3[dc] = b3 * {VDD}
  alter @vg4[dc] = b4 * {VDD}
  set n = "$&code"
  op
  let vxin = v(xin)
  let vxout = v(xout)
  echo "RESULT vxin{$n} $&vxin"
  echo "RESULT vxout{$n} $&vxout"
  ac lin {NPTS} {FLO} {FHI}
  write trim{$n}.raw v(xin) v(xout)
  let code = code + 1
end
.endc
.end
