* four-input nor
.subckt nor4 A B C D Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnd Y D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpa Y A m1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpb m1 B m2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpc m2 C m3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpd m3 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends nor4
