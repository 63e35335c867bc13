* Y = not (A and B or C), with A and B at both places in the series pair
.subckt aoi21 A B C Y VDD VSS
xna1 Y A m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb1 m1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb2 Y B m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xna2 m2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpc k C VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpa Y A k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpb Y B k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends aoi21
