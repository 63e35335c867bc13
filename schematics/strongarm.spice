* clocked comparator with pmos inputs for inputs near VSS, both outputs held low while CKN is high
* YB rises when B is below A, YA when A is below B, and the result holds until CKN rises
.subckt strongarm A B CKN YA YB VDD VSS
xtail t CKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xina xa A t VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xinb xb B t VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpa YA YB xa VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb YB YA xb VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xna YA YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb YB YA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xra YA CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrb YB CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrxa xa CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrxb xb CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends strongarm
