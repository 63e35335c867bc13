* Y = not (A or B or C and (D and E or F and G)): the set side of the control's keeper latch
.subckt keepgate A B C D E F G Y VDD VSS
* pull-down
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnc Y C m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnd m1 D m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xne m2 E VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnf m1 F m3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xng m3 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* pull-up: A and B in series from VDD to k2; from k2 to Y either C, or one of D, E to j and one of F, G on to Y
xpa k1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpb k2 B k1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpc Y C k2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpd j D k2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpe j E k2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpf Y F j VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpg Y G j VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends keepgate
