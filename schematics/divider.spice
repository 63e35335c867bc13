* reference divider with the reset stretch and the sensor launch
* the internal reset RN rises 20 rising edges of CLK after RESET_N does, and P toggles from the next edge
.subckt divider CLK RESET_N P LAUNCH RN VDD VSS
* stretch: a ripple counter that stops at 20
xc0 qn0 count RESET_N q0 qn0 VDD VSS dffr
xc1 qn1 qn0 RESET_N q1 qn1 VDD VSS dffr
xc2 qn2 qn1 RESET_N q2 qn2 VDD VSS dffr
xc3 qn3 qn2 RESET_N q3 qn3 VDD VSS dffr
xc4 qn4 qn3 RESET_N q4 qn4 VDD VSS dffr
xdone q4 q2 done_n VDD VSS nand2
xrun done_n RN VDD VSS inv_2
xgate CLK done_n count_n VDD VSS nand2
xcount count_n count VDD VSS inv_1
* toggle
xtoggle pn CLK RN P pn VDD VSS dffr
* launch: high from the rise of P to the fall of CLK after P falls
xlaunch P CLK launch_n VDD VSS nor2
xdrive launch_n LAUNCH VDD VSS inv_2
.ends divider
