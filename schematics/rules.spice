* the pump control's rule table, on the move pulses ML (delay long), MS (delay short) and MP (pair)
* NSLOW: the nfet is slow and the P-well is the slow well; PSLOW: the pfet is slow and the N-well is
* the slow well; DECIDED: a state is decided, so BALANCED is DECIDED without NSLOW or PSLOW
* PWF, PWR, NWF, NWR: the block flags (P-well forward, P-well reverse, N-well forward, N-well reverse);
* KP: VPW below 0.02 V; AV: VNW above VDD
.subckt rules ML MS MP NSLOW PSLOW DECIDED PWF PWR NWF NWR KP AV RN NW_FWD NW_REV PW_FWD PW_REV KEEP
+ VDD VSS
xnn NSLOW nn VDD VSS inv_1
xpn PSLOW pn VDD VSS inv_1
xnwfn NWF nwfn VDD VSS inv_1
xpwfn PWF pwfn VDD VSS inv_1
xnwrn NWR nwrn VDD VSS inv_1
xpwrn PWR pwrn VDD VSS inv_1
xrnn RN rnn VDD VSS inv_1

* the pair move of NSLOW (P-well forward, N-well reverse) and of PSLOW (N-well forward, P-well reverse)
* is made only when neither half is blocked
xgn nn PWF NWR gn VDD VSS nor3
xgp pn NWF PWR gp VDD VSS nor3

* N-well forward: delay long under PSLOW or BALANCED unless blocked, or under NSLOW with the P-well at
* its forward clamp and VNW above VDD (toward zero bias); or the pair move of PSLOW
xnf ML DECIDED nn nwfn NSLOW PWF AV MP gp nf_n VDD VSS fwdgate
xnfo nf_n NW_FWD VDD VSS inv_2
* P-well forward: delay long under NSLOW or BALANCED unless blocked; or the pair move of NSLOW
xpf ML DECIDED pn pwfn MP gn pf_n VDD VSS aoi42
xpfo pf_n PW_FWD VDD VSS inv_2
* N-well reverse: delay short unless blocked, except under PSLOW with the P-well free, where the P-well
* moves; or the pair move of NSLOW
xnr MS nwrn pn PWR MP gn nr_n VDD VSS revgate
xnro nr_n NW_REV VDD VSS inv_2
* P-well reverse: delay short unless blocked, except under NSLOW with the N-well free; or the pair move
* of PSLOW
xpr MS pwrn nn NWR MP gp pr_n VDD VSS revgate
xpro pr_n PW_REV VDD VSS inv_2

* keeper: closed by the reset and by a wanted P-well reverse move (delay short unless under NSLOW, or the
* pair move of PSLOW) while KP is high, opened by a P-well forward move
xks rnn KEEP KP MS nn MP PSLOW keep_n VDD VSS keepgate
xkr PW_FWD keep_n KEEP VDD VSS nor2
.ends rules
