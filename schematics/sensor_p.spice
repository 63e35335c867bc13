* pMOS threshold sensor: the inverted launch through a pass-pfet unit, then a buffer
.subckt sense_p A Y LB VDD VSS VNW VPW
xpass X VSS A VNW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xsense YB X M VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15
xhold M LB VDD VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15
xclear YB LB VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrestore X YB VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=1
xoutn Y YB VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xoutp Y YB VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends sense_p

.subckt sensor_p LAUNCH OUT VDD VSS VNW VPW
xinvn LB LAUNCH VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinvp LB LAUNCH VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
x1 LB Z LB VDD VSS VNW VPW sense_p
xbufn OUT Z VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbufp OUT Z VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends sensor_p
