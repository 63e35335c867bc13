* tri-state pfd on the falling edge of P and the rising edge of the replica, with the middle-tap flag
* a low tap at the fall of P raises FLAG and holds the pfd in reset until the rise of P after a high sample
.subckt pfd P R TAP RN LONG SHORT FLAG VDD VSS
xpb P pb VDD VSS inv_1
xpl P pl VDD VSS inv_2
xlong VDD pl prn LONG long_n VDD VSS dffr
xshort VDD R prn SHORT short_n VDD VSS dffr
* reset once both are high, at least 1.5 ns later, so that no time step skips it;
* the delay gates have their inputs tied and assert the reset through their
* series pair, and release it through the parallel one
xboth LONG SHORT both_n VDD VSS nand2
xd1 both_n both_n d1 VDD VSS nor2
xd2 d1 d1 d2 VDD VSS nand2
xd3 d2 d2 both VDD VSS nor2
* middle tap
xtap TAP tap_n VDD VSS inv_1
xflag tap_n pb RN FLAG flag_n VDD VSS dffr
xhold FLAG P RN hold hold_n VDD VSS dffr
xfree FLAG hold free VDD VSS nor2
xarm free RN arm_n VDD VSS nand2
xprn arm_n both prn VDD VSS nor2
.ends pfd
