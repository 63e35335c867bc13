* three-input nand
.subckt nand3 A B C Y VDD VSS
xna Y A m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnc m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends nand3
