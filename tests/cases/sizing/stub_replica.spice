* stand-in for the replica: two stages of the kit's core devices, each loaded by 1 pF
.subckt replica IN OUT TAP VDDR VSS VNW VPW
xp1 TAP IN VDDR VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 TAP IN VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
c1 TAP VSS 1p
xp2 OUT TAP VDDR VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn2 OUT TAP VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
c2 OUT VSS 1p
.ends replica
