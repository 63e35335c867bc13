* slow inverter: long devices for a delay of a few ns
.subckt inv_weak A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends inv_weak
