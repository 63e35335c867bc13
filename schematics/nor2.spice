* two-input nor
.subckt nor2 A B Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpa Y A m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpb m B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends nor2
