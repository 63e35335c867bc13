* two-input nand
.subckt nand2 A B Y VDD VSS
xna Y A m VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xnb m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends nand2
