replica delay against the reference period, and its slope against each well
vddr vddr 0 dc {vdd}
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vnw vnw 0 dc {vdd}
vpw vpw 0 dc 0
vin in 0 pulse(0 {vdd} 2n 100p 100p 400n 800n)
xdut in out tap vddr vss vnw vpw replica
xload tap tap_n vdd vss inv_1
.control
set num_threads=1
set period = 100
set step = 0.05
let level = @vddr[dc] / 2
set half = $&level
let bias = @vnw[dc]
set vnw0 = $&bias
let bias = @vpw[dc]
set vpw0 = $&bias

* results are kept in shell variables, since each tran starts a new plot
tran 1n 500n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set d0 = $&ns

* n-well reverse and forward about zero bias
alter @vnw[dc] = $vnw0 + $step
tran 1n 500n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set nw_hi = $&ns
alter @vnw[dc] = $vnw0 - $step
tran 1n 500n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set nw_lo = $&ns
alter @vnw[dc] = $vnw0

* p-well forward and reverse about zero bias
alter @vpw[dc] = $vpw0 + $step
tran 1n 500n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set pw_hi = $&ns
alter @vpw[dc] = $vpw0 - $step
tran 1n 500n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set pw_lo = $&ns

let offset = abs($d0 - $period) / $period * 100
let kcpr_nw = ($nw_hi - $nw_lo) / (2 * $step)
let kcpr_pw = ($pw_hi - $pw_lo) / (2 * $step)
echo "delay_ns = $d0"
echo "target_offset_pct = $&offset"
echo "kcpr_nw = $&kcpr_nw"
echo "kcpr_pw = $&kcpr_pw"
echo "delay_nw_hi_ns = $nw_hi"
echo "delay_nw_lo_ns = $nw_lo"
echo "delay_pw_hi_ns = $pw_hi"
echo "delay_pw_lo_ns = $pw_lo"
.endc
.end
