* threshold comparator on the two sensor outputs, with a dead band of 5% of the first edge's delay
* the inputs are held while LAUNCH is low, when the ramps are compared and the state is written
.subckt thcomp LAUNCH SN SP RN NSLOW PSLOW BALANCED DECIDED PULSE VDD VSS
xln LAUNCH launch_n VDD VSS inv_2

* inputs, each sensor on one clocked inverter, held from the end of the window to the next launch
xsn SN LAUNCH launch_n sn_n VDD VSS clkinv
xsp SP LAUNCH launch_n sp_n VDD VSS clkinv
xen sn_n en VDD VSS inv_2
xep sp_n ep VDD VSS inv_2

* first edge: qa for sensor_n, qb for sensor_p, both low when no edge came
xqa sn_n qb qa VDD VSS nor2
xqb sp_n qa qb VDD VSS nor2

* none falls at the first edge, stop at the second edge or at the end of the window
xnone en ep none VDD VSS nor2_2
xstop ep en launch_n stop VDD VSS aoi21
xstopn stop stop_n VDD VSS inv_2
xpulse none stop_n PULSE VDD VSS nor2

* ramps: v1 from the launch to the first edge and v2 from the first edge to the second,
* through equal sources into twenty to one, so that v2 passes v1 at 5% of the first edge's delay
* go and halt are buffered twice, so that the short v2 ramp starts and stops on sharp edges
xgon none go_n VDD VSS inv_2
xgo go_n go VDD VSS inv_2
xhalt stop_n halt VDD VSS inv_2
xhaltn halt halt_n VDD VSS inv_1
xramps launch_n go halt halt_n done v1 v2 VDD VSS ramps
xc2 v2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
xc1_1 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_2 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_3 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_4 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_5 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_6 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_7 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_8 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_9 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_10 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_11 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_12 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_13 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_14 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_15 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_16 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_17 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_18 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_19 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_20 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* compared once LAUNCH has settled after its fall, and cleared once compared
xlate launch_n late VDD VSS inv_1
xcomp v1 v2 late ya yb VDD VSS compare
xlater1 late later_n VDD VSS inv_weak
xlater2 later_n later VDD VSS inv_1
xdone LAUNCH later done VDD VSS nor2

* state: x for PSLOW or BALANCED, y for NSLOW or BALANCED, written while LAUNCH is low after an edge
xrn RN rn_n VDD VSS inv_1
xx qa qb launch_n ya yb RN rn_n x xn VDD VSS statebit
xy qb qa launch_n ya yb RN rn_n y yn VDD VSS statebit
xn x yn NSLOW VDD VSS nor2
xp xn y PSLOW VDD VSS nor2
xb xn yn BALANCED VDD VSS nor2
xd xn yn DECIDED VDD VSS nand2
.ends thcomp

* each ramp is a pfet and a pass nfet; the dummy takes back the charge that the pass nfet leaves on v2
.subckt ramps LN NONE STOP STOPN DONE V1 V2 VDD VSS
xs1 k1 LN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xt1 V1 NONE k1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xs2 k2 NONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xt2 V2 STOP k2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xdummy V2 STOPN V2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc2c V2 NONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc1 V1 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc2 V2 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ramps

* the strongarm, buffered so that it sees only a small load
.subckt compare A B CKN YA YB VDD VSS
xsa A B CKN oa ob VDD VSS strongarm
xan oa_n oa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xap oa_n oa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xbn ob_n ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbp ob_n ob VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xaon YA oa_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xaop YA oa_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xbon YB ob_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xbop YB ob_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends compare
