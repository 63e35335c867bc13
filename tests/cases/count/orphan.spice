+ a continuation line that continues nothing
.subckt leaf a b
xn a b b b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends leaf
