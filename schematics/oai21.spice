* Y = not (A and (B or C))
.subckt oai21 A B C Y VDD VSS
xna Y A m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnc m C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb k B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpc Y C k VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends oai21
