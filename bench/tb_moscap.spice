* tb_moscap: small-signal capacitance C(V) of a MOS capacitor seen from a node g, and the node's DC current
* (leakage).
* Placeholders: MODELS TEMP VDD (whirlo.sim), MODEL (kit subcircuit, e.g. sky130_fd_pr__pfet_01v8), ND / NG /
* NB (nodes of drain+source, gate and body: "vdd g vdd" = a pfet whose gate is the node, S/D/B on VDD;
* "g vdd 0" = an nfet whose channel is the node under a gate on VDD), W (total um), L (um), NF.
* g is stepped 0 .. 2.0 V in 0.05 V steps; at each step an AC run at 1 MHz gives C = Im(I)/(2 pi f), and the
* operating point the DC current into g.
* Echoed: RESULT c<k> (F) and RESULT ig<k> (A, into g) for g at k*0.05 V, k = 0..40.
.include {MODELS}
.temp {TEMP}
Vdd vdd 0 {VDD}
Vg g 0 dc 0 ac 1
XM {ND} {NG} {ND} {NB} {MODEL} W={W} L={L} nf={NF}
.control
let k = 0
while k <= 40
  let vgk = k * 0.05
  alter vg dc = vgk
  op
  let ig = -i(vg)
  echo RESULT ig$&k $&ig
  ac lin 1 1meg 1meg
  let cg = -imag(i(vg)) / (2 * pi * 1e6)
  echo RESULT c$&k $&cg
  destroy all
  let k = k + 1
end
.endc
.end
