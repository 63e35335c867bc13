* own minimum inverter, with its wells on their own pins
.subckt inverter A Y VDD VSS VNW VPW
xn Y A VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp Y A VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inverter
