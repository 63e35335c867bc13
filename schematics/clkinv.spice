* clocked inverter: Y follows not A while CK is high and floats at its last level while CK is low
.subckt clkinv A CK CKN Y VDD VSS
xpa m A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpc Y CKN m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnc Y CK k VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xna k A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends clkinv
