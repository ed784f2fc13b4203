* lg_nor2: static CMOS two-input NOR for the control logic.
* Ports: A B inputs, Y = !(A | B), VDD VSS supplies.
* Sizing: series PMOS twice the inverter's width (W 1.68 um) so the rising edge matches lg_inv's.
.subckt lg_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMPA np A VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
XMPB Y B np VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
.ends lg_nor2
