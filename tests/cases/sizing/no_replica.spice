* a netlist that lacks the replica subcircuit
.subckt other IN OUT VDDR VSS VNW VPW
xp1 OUT IN VDDR VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 OUT IN VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends other
