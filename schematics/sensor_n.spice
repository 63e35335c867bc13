* nMOS threshold sensor: a pass-nfet unit launched and cleared by LAUNCH, then two inverters
.subckt sense_n A Y L VDD VSS VNW VPW
xpass X VDD A VPW sky130_fd_pr__nfet_01v8 w=1.12 l=0.15
xsense YB X M VPW sky130_fd_pr__nfet_01v8 w=2 l=0.15
xhold M L VSS VPW sky130_fd_pr__nfet_01v8 w=2 l=0.15
xclear YB L VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrestore X YB VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=1
xoutn Y YB VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xoutp Y YB VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends sense_n

.subckt sensor_n LAUNCH OUT VDD VSS VNW VPW
x1 LAUNCH Z LAUNCH VDD VSS VNW VPW sense_n
xmidn ZB Z VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmidp ZB Z VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xbufn OUT ZB VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbufp OUT ZB VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends sensor_n
