* slow inverter whose rising and falling delays are alike, for the control's band
.subckt inv_delay A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends inv_delay
