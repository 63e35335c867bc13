* three-input nor
.subckt nor3 A B C Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpa Y A m1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpb m1 B m2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpc m2 C VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends nor3
