* one of each kind of drawing from the device generator, one instance per finger
.subckt mosfets D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 SUB NW
xn1a D1 G1 S1 SUB sky130_fd_pr__nfet_01v8 w=1 l=0.15
xn1b D1 G1 S1 SUB sky130_fd_pr__nfet_01v8 w=1 l=0.15
xn2a D2 G2 S2 SUB sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
xn2b D2 G2 S2 SUB sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
xn2c D2 G2 S2 SUB sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
xp3a D3 G3 S3 NW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp3b D3 G3 S3 NW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp4 D4 G4 S4 NW sky130_fd_pr__pfet_01v8 w=2 l=0.25
.ends mosfets
