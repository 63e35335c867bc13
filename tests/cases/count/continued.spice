* an instance whose subcircuit name is on a continuation line
.subckt leaf a b
xn a b b b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp a b b b sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15
.ends leaf
.subckt top a b
+ c
xa a b
+ leaf
xb b c leaf
.ends top
