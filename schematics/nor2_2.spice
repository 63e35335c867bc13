* two-input nor with nfets of double width for a fast fall, and A and B at both places in the pfet stacks
.subckt nor2_2 A B Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpa1 Y A m1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb1 m1 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb2 Y B m2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpa2 m2 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends nor2_2
