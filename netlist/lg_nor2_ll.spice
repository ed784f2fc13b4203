* lg_nor2_ll: low-leakage two-input NOR (lg_nor2 at L = 0.35 um) for slow control logic; see lg_inv_ll.
* Ports: A B inputs, Y = !(A | B), VDD VSS supplies.
.subckt lg_nor2_ll A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1
XMPA np A VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 nf=1
XMPB Y B np VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 nf=1
.ends lg_nor2_ll
