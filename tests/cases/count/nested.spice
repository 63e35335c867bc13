* two levels of subcircuits and a capacitor that is no transistor
.subckt leaf A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends leaf
.subckt middle A Y VDD VSS
x1 A B VDD VSS leaf
x2 B Y VDD VSS leaf
xc VSS Y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends middle
.subckt top A Y VDD VSS
x1 A B VDD VSS middle
x2 B Y VDD VSS leaf
xn Y VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends top
