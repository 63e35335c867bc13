* the pulse cap's delay element: X is held at VDD while REQ is low and falls at the current that VB
* sets while REQ is high; CAP rises when X passes the inverter's threshold; the capacitance on X is
* a MIM unit of the block
.subckt pulsecap REQ VB X CAP VDD VSS
xpre X REQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xsw X REQ m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xsrc m VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
xcapn CAP X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcapp CAP X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends pulsecap
