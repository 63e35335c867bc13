* a pulse cap with the diode that the bias current IB, flowing into IB, sets both pulse caps' current with;
* the diode has half the width of the other cap's current source and 5.5 times its length; this cap's
* own source is longer, for its node carries less wiring than the other's
.subckt pulsecap_ib REQ IB X CAP VDD VSS
xdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.5
xpre X REQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xsw X REQ m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xsrc m IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=5
xcapn CAP X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcapp CAP X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends pulsecap_ib
