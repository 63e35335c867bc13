* Y = not (A and B and (C or D) or E and F): the control's reverse move of one well
.subckt revgate A B C D E F Y VDD VSS
* pull-down
xna Y A m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnc m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnd m2 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xne Y E m3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnf m3 F VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* pull-up: E or F from VDD to k, then A, B, or C and D in series, from k to Y
xpe k E VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpf k F VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpa Y A k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpb Y B k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpc j C k VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpd Y D j VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends revgate
