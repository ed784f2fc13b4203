* lg_inv_ll: low-leakage static CMOS inverter (lg_inv at L = 0.35 um) for slow control logic that sits static
* with VDD across an off device while the block is disabled.
* Ports: A input, Y = !A output, VDD VSS supplies.
* Why: lg_inv's L = 0.15 um pfet leaks ~2 nA at ff/27C with VSG = 0 (ngspice, kit models); at L = 0.35 um the
* short-channel leakage falls by ~100x. The gate is ~3x slower (~0.3 ns into a few gates), which control
* signals with microsecond timing do not notice.
.subckt lg_inv_ll A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1
.ends lg_inv_ll
