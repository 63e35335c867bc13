g5v0d10v5 gate voltage for 0.1 uA per um at L = 1 um, ss, -40 C, VDDH 2.97 V
.lib KIT_LIBRARY ss
.temp -40
vs s 0 2.97
vg g 0 2.97
vd d 0 0
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
vsn sn 0 0
vgn gn 0 0
vdn dn 0 2.97
xn dn gn sn sn sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.control
set num_threads=1

* pfet source at VDDH, gate swept down
dc vg 2.97 0 -0.001
let ip = i(vd)
meas dc vg_p when ip=1e-6
let pfet_vsg_v = 2.97 - vg_p
meas dc pfet_gate_2v5_a find ip at=2.5
echo "pfet_vsg_v = $&pfet_vsg_v"

* nfet source at VSS, gate swept up
dc vgn 0 2.97 0.001
let in = -i(vdn)
meas dc nfet_vgs_v when in=1e-6
meas dc nfet_gate_0v05_a find in at=0.05
.endc
.end
