* threshold comparator on the two sensor outputs, with a dead band of 5% of the first edge's delay
* the state is taken at the fall of LAUNCH and held while no edge comes
.subckt thcomp LAUNCH SN SP RN NSLOW PSLOW BALANCED DECIDED PULSE VDD VSS
* each sensor output sees one small gate, the same for both
xsn1 SN sn_n VDD VSS inv_1
xsn2 sn_n edge_n VDD VSS inv_2
xsp1 SP sp_n VDD VSS inv_1
xsp2 sp_n edge_p VDD VSS inv_2

* edges and their order
xnone edge_n edge_p none VDD VSS nor2
xbothn edge_n edge_p both_n VDD VSS nand2
xboth both_n both VDD VSS inv_1
xqa edge_n qb qa VDD VSS nand2
xqb edge_p qa qb VDD VSS nand2

* ramps: V1 from the launch to the first edge, V2 from the first edge to the second
* V2's source gate is an xnor of the two edges, so that its start and end pass the same gate
xln LAUNCH launch_n VDD VSS inv_1
xg1 LAUNCH none g1 VDD VSS nand2
xg2 edge_n edge_p g2 VDD VSS xnor2
xpulse g2 PULSE VDD VSS inv_1
xramps g1 g2 launch_n v1 v2 VDD VSS ramp_pair

* ratio: compared once V2's source is off, balanced when V2 is still below V1
xarm both g2 arm_n VDD VSS nand2
xcomp v1 v2 arm_n ya yb VDD VSS strongarm
xbal yb bal_n VDD VSS inv_1
* equal load on the other output, so that the latch itself leans to neither side
xload ya load VDD VSS inv_1

* an edge in this window, seen late so that the capture pulse outlasts the clearing of the sensors
xlate1 none late_n VDD VSS inv_1
xdelay late_n VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* state: x for PSLOW or BALANCED, y for NSLOW or BALANCED, both low until the first decision
xdx qa bal_n dx VDD VSS nand2
xdy qb bal_n dy VDD VSS nand2
* the data reach the flip-flops through a loaded pair, so they hold past the capture edge
* while the sensors clear
xdxa dx dxa VDD VSS inv_1
xcdx dxa VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdxb dxa dxd VDD VSS inv_1
xdya dy dya VDD VSS inv_1
xcdy dya VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdyb dya dyd VDD VSS inv_1
* the capture clock rises three gates after the fall of LAUNCH, on its own inverter
xlb LAUNCH lb VDD VSS inv_1
xckn lb late_n ck_n VDD VSS nand2
xck ck_n ck VDD VSS inv_2
xfx dxd ck RN x xn VDD VSS dffr
xfy dyd ck RN y yn VDD VSS dffr
xn x yn NSLOW VDD VSS nor2
xp xn y PSLOW VDD VSS nor2
xb xn yn BALANCED VDD VSS nor2
xd xn yn DECIDED VDD VSS nand2
.ends thcomp

* two ramps from VSS, each charged by one gated pfet: V1 on twenty MIM units, V2 on one
* both sources are the same device, so V2 reaches V1 after one twentieth of V1's charging time
.subckt ramp_pair G1 G2 CLEAR V1 V2 VDD VSS
xs1 V1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xs2 V2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xr1 V1 CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xr2 V2 CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xc1_1 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_2 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_3 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_4 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_5 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_6 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_7 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_8 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_9 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_10 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_11 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_12 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_13 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_14 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_15 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_16 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_17 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_18 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_19 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_20 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends ramp_pair
