* two-input xnor in complementary logic, low while exactly one input is high
* both inputs reach the output through devices at the same places in their stacks
.subckt xnor2 A B Y VDD VSS
xan ab A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xap ab A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xbn bb B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbp bb B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 Y A m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn2 m1 bb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn3 Y B m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn4 m2 ab VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp1 Y ab k1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xp2 k1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xp5 Y bb k3 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xp6 k3 ab VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xp3 Y A k2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xp4 k2 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xp7 Y B k4 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xp8 k4 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends xnor2
