* Y = not (A and (B and C and D or E and F and G) or H and I): the control's N-well forward move
.subckt fwdgate A B C D E F G H I Y VDD VSS
* pull-down
xna Y A m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnc m2 C m3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnd m3 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xne m1 E m4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnf m4 F m5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xng m5 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnh Y H m6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xni m6 I VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* pull-up: H or I from VDD to k; from k to Y either A, or one of B, C, D to j and one of E, F, G on to Y
xph k H VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpi k I VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpa Y A k VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpb j B k VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpc j C k VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpd j D k VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpe Y E j VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpf Y F j VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpg Y G j VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends fwdgate
