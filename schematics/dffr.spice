* rising-edge d flip-flop with asynchronous active-low reset
* master is transparent while CK is low, slave while CK is high, both with clocked feedback
.subckt dffr D CK RN Q QN VDD VSS
xckn ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xckp ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
* master
xt1n a ckb D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xt1p a CK D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xman b a ma VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xmrn ma RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xmap b a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmrp b RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xfmn fb b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xfmp fb b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xt3n a CK fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xt3p a ckb fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave
xt2n c CK fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xt2p c ckb fb VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsan QN c sa VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xsrn sa RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xsap QN c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsrp QN RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xqn Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xqp Q QN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xt4n c ckb Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xt4p c CK Q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends dffr
