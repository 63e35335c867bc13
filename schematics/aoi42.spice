* Y = not (A and B and C and D or E and F)
.subckt aoi42 A B C D E F Y VDD VSS
* pull-down: the four in series beside the two in series
xna Y A m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnc m2 C m3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnd m3 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xne Y E m4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnf m4 F VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* pull-up: E or F in parallel from VDD, then A to D in parallel to Y
xpe k E VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpf k F VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpa Y A k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpb Y B k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpc Y C k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpd Y D k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends aoi42
