* the control's band latch: Q follows not A while CK is high and is held by an inverter while it is
* low; RNN clears Q. The hold inverter's paths to both rails are open while CK is high, so that a write
* never fights the hold, and the clear overcomes its two pfets in series.
.subckt bandbit A CK CKN RNN Q QN VDD VSS
xpa m A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpc Q CKN m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xnc Q CK k VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xna k A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xclear Q RNN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xqn QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xqp QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xhcn h CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xhn Q QN h VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xhp Q QN j VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xhcp j CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends bandbit
