* reference divider with the reset stretch and the sensor launch
* the internal reset RN rises 20 rising edges of CLK after RESET_N does, and P toggles from the next edge;
* the stretch's counter then serves the control as its lock counter: it counts the launches while CLRN is
* high and is cleared while CLRN is low, and Q2 and Q4 are its bits of 4 and 16
.subckt divider CLK RESET_N CLRN P LAUNCH RN Q2 Q4 VDD VSS
* counter: a ripple counter on LAUNCH, which follows CLK while P is held low in reset
xc0 qn0 LAUNCH crn q0 qn0 VDD VSS dffr
xc1 qn1 qn0 crn q1 qn1 VDD VSS dffr
xc2 qn2 qn1 crn Q2 qn2 VDD VSS dffr
xc3 qn3 qn2 crn q3 qn3 VDD VSS dffr
xc4 qn4 qn3 crn Q4 qn4 VDD VSS dffr
xclear RESET_N CLRN crn_n VDD VSS nand2
xcrn crn_n crn VDD VSS inv_1
* stretch: a latch set at a count of 20 and cleared by RESET_N, so that a later clear of the counter
* leaves RN high
xdone Q4 Q2 done_n VDD VSS nand2
xset done_n run_n run VDD VSS nand2
xhold RESET_N run run_n VDD VSS nand2
xrun run_n RN VDD VSS inv_2
* toggle
xtoggle pn CLK RN P pn VDD VSS dffr
* launch: high from the rise of P to the fall of CLK after P falls
xlaunch P CLK launch_n VDD VSS nor2
xdrive launch_n LAUNCH VDD VSS inv_2
.ends divider
