* the generator's pump control: move pulses, pulse caps, band latch and lock, with the rule table
* IB is the pulse caps' bias current, flowing into IB from the bias block; Q2, Q4 and CLRN share the
* divider's counter as the lock counter
.subckt control LONG SHORT FLAG P CLK LAUNCH RN PULSE NSLOW PSLOW DECIDED PWF PWR NWF NWR KP AV IB Q2 Q4
+ NW_FWD NW_REV PW_FWD PW_REV PAIR KEEP LOCK CLRN VDD VSS
xrules ML MS PAIR NSLOW PSLOW DECIDED PWF PWR NWF NWR KP AV RN NW_FWD NW_REV PW_FWD PW_REV KEEP VDD VSS
+ rules
xrn RN rn_n VDD VSS inv_1

* delay error: LONG without SHORT, or FLAG while P is low, is long; SHORT without LONG is short
xsn SHORT short_n VDD VSS inv_1
xlg LONG long_n VDD VSS inv_1
xpb P pb VDD VSS inv_1
xerl LONG short_n FLAG pb erl_n VDD VSS aoi22
xers SHORT long_n ers_n VDD VSS nand2
xer erl_n ers_n er VDD VSS nand2
* direction, held until the next error
xdir erl_n dir_n dir VDD VSS nand2
xdirn ers_n dir dir_n VDD VSS nand2

* the band: the error delayed by two slow inverters, which pass both edges alike
xd1 er e1 VDD VSS inv_delay
xd2 e1 erd VDD VSS inv_delay
* out of band: the error outlasted the band, and throughout the reset, so that the band latch takes the
* reset's state; cleared while P and CLK are both high, before any error
xos er erd rn_n oset_n VDD VSS aoi21
xoc P CLK oclr_n VDD VSS nand2
xoob oset_n oob_n oob VDD VSS nand2
xoobn oclr_n oob oob_n VDD VSS nand2

* delay move: the delayed error, whole, from its start if the error is still there or the latch is set,
* until the pulse cap
xdq erd er oob dreq_n VDD VSS oai21
xdqi dreq_n dreq VDD VSS inv_1
xcapd dreq IB xd capd VDD VSS pulsecap_ib
* each move pulse starts on the series side of a nand and drives the rule table's gates along the row
* through a strong inverter
xcapdn capd capd_n VDD VSS inv_1
xml dreq capd_n dir ml_n VDD VSS nand3
xmlo ml_n ML VDD VSS inv_2
xms dreq capd_n dir_n ms_n VDD VSS nand3
xmso ms_n MS VDD VSS inv_2

* band state of the comparison, taken while LAUNCH is low and kept through the next period
xln LAUNCH launch_n VDD VSS inv_1
xband oob launch_n LAUNCH rn_n inb inb_n VDD VSS bandbit

* pair move: the sensor pulse of the period after a comparison in band, until the pulse cap
xpu PULSE pulse_n VDD VSS inv_1
xpq pulse_n inb_n preq VDD VSS nor2
xcapp preq IB xp capp VDD VSS pulsecap
xcappn capp capp_n VDD VSS inv_1
xmp PULSE inb capp_n mp_n VDD VSS nand3
xmpo mp_n PAIR VDD VSS inv_2

* lock: the divider's counter runs while the band state disagrees with LOCK and is cleared while they
* agree; LOCK is set at 16 (Q4) after a run in band, so that the count of 20 that ends the stretch cannot
* set it, and cleared at 4 (Q2), by FLAG and by the reset
xag inb lock_n inb_n LOCK agree VDD VSS aoi22
xcl RN agree CLRN VDD VSS nand2
xlk Q2 FLAG rn_n lock_n LOCK VDD VSS nor4
xlkn Q4 inb LOCK lock_n VDD VSS aoi21
.ends control
