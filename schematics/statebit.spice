* one bit of the comparator's state: a latch of weak inverters with nfet writes
* Q is set by A and LN or by B and YB, and cleared by B and YA, while RN is high; RNN clears it
.subckt statebit A B LN YA YB RN RNN Q QN VDD VSS
xlp1 Q QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
xln1 Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlp2 QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
xln2 QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs1 QN A m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xs2 m1 LN f VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xs3 QN B m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xs4 m2 YB f VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xr1 Q B m3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xr2 m3 YA f VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xfoot f RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xclear Q RNN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends statebit
