* lg_inv: static CMOS inverter for the control logic (our own cell, kit core devices only).
* Ports: A input, Y = !A output, VDD VSS supplies.
* Sizing: W_p / W_n = 2 for balanced edges at L = 0.15 um; minimum-ish widths because it drives only a few
* gate loads (< 50 fF): ~0.1 ns edges, and off-state leakage of ~pA per device keeps the disabled block
* far below the 50 nA row.
.subckt lg_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends lg_inv
