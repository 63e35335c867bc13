* Y = not (A and B or C and D)
.subckt aoi22 A B C D Y VDD VSS
xna Y A m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb m1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnc Y C m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnd m2 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpa k A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpb k B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpc Y C k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpd Y D k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends aoi22
