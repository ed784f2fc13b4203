* tb_negres: small-signal impedance looking into the Pierce amplifier across XIN-XOUT, with the loads.
*
* The crystal's motional arm is replaced by a 1 A AC current source into XIN (out of XOUT), so
* Z = V(XIN) - V(XOUT) is the impedance the motional arm sees (Vittoz's Zc): the core, the boost, the load
* bank with trim code G0..G4, the crystal's C0 and the 1.0 pF wiring across the pins, 1.5 pF pad to ground
* per pin. Placeholders: {MODELS} {NETLIST} {TEMP} {VDD} {C0} (F), {BOOST} (V on the boost pin),
* {G0}..{G4} (V on trim gates), {IREG} (A, core PMOS current via a bench mirror master), {IBST} (A).
* Outputs: ac.raw (frequency, v(xin), v(xout)); y1.raw, y2.raw (two-port runs, XOUT resp. XIN AC-shorted); RESULT lines: Re/Im Z at 16 MHz, operating point of MN
* (gm, gds, caps) and the core/boost currents for the Vittoz comparison in Python.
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
* Operating point: the kit's res_xhigh_po body resistance falls with |V| (voltage-coefficient fit
* 1 + bp2 - bp2 sqrt(1 + (bq2 V Efac)^2), bp2 < 0) and turns negative at tens of volts, so a Newton run can
* land on a false root with hundreds of volts across the bias resistor (seen at ff/-40C/1.98V with the
* default solver; KLU and nodesets only moved the failure to another corner). `optran` finds the operating
* point by a pseudo-transient from the powered-down state, as the circuit itself gets there; the bench
* module still rejects any point with the pins outside the rails, so a false root is an error, never a number.

Vdd vdd 0 {VDD}
Ven en 0 {VDD}
Venb enb 0 0
Vbst boost 0 {BOOST}
Vg0 g0 0 {G0}
Vg1 g1 0 {G1}
Vg2 g2 0 {G2}
Vg3 g3 0 {G3}
Vg4 g4 0 {G4}

* bench bias: a master matched to the core PMOS (1:1) sets VBP; an nfet master sets NBIAS for IBST (bench parts)
Vddb vddb 0 {VDD}
XMPM vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=8
Ireg vbp 0 {IREG}
* NBIAS master: 50 unit nfets (W=1 L=4) carrying IBST, matched to the boost cell's 50-unit sink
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
* two-port extraction (runs 2 and 3): port drive sources and 1 F AC shorts that leave the DC point alone
Ia 0 xin dc 0 ac 0
Ib 0 xout dc 0 ac 0
Csh1 xin 0 1e-18
Csh2 xout 0 1e-18

.control
optran 0 0 1 100n 10u 0
op
let gm = @m.xcore.xmn.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.xcore.xmn.msky130_fd_pr__nfet_01v8[gds]
let cgs = @m.xcore.xmn.msky130_fd_pr__nfet_01v8[cgs]
let cgd = @m.xcore.xmn.msky130_fd_pr__nfet_01v8[cgd]
let cdd = @m.xcore.xmn.msky130_fd_pr__nfet_01v8[cdd]
let idn = @m.xcore.xmn.msky130_fd_pr__nfet_01v8[id]
let idd = -i(vdd)
let gdsb = @m.xboost.xmb.msky130_fd_pr__pfet_01v8[gds]
let gdsp = @m.xcore.xmp.msky130_fd_pr__pfet_01v8[gds]
echo "RESULT gdsb $&gdsb"
echo "RESULT gdsp $&gdsp"
let vxin = v(xin)
let vxout = v(xout)
echo "RESULT gm $&gm"
echo "RESULT gds $&gds"
echo "RESULT cgs $&cgs"
echo "RESULT cgd $&cgd"
echo "RESULT cdd $&cdd"
echo "RESULT idn $&idn"
echo "RESULT idd $&idd"
echo "RESULT vxin $&vxin"
echo "RESULT vxout $&vxout"
ac lin 201 10meg 30meg
let z = v(xin) - v(xout)
let zre = real(z)
let zim = imag(z)
write ac.raw v(xin) v(xout)
meas ac rez find zre at=16meg
meas ac imz find zim at=16meg
echo "RESULT rez $&rez"
echo "RESULT imz $&imz"
* run 2: drive XIN, XOUT shorted -> Y11 = 1/V(xin), Y21 = -jw 1F V(xout) / V(xin)
alter @iz[acmag]=0
alter @ia[acmag]=1
alter csh2 = 1
ac lin 201 10meg 30meg
write y1.raw v(xin) v(xout)
* run 3: drive XOUT, XIN shorted -> Y22 = 1/V(xout), Y12 = -jw 1F V(xin) / V(xout)
alter @ia[acmag]=0
alter @ib[acmag]=1
alter csh2 = 1e-18
alter csh1 = 1
ac lin 201 10meg 30meg
write y2.raw v(xin) v(xout)
.endc
.end
