replica delay against each well, one well at a time, in 50 mV steps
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
let level = @vddr[dc] / 2
set half = $&level
let bias = @vnw[dc]
set vnw0 = $&bias
let bias = @vpw[dc]
set vpw0 = $&bias

* results are kept in shell variables, since each tran starts a new plot
tran 1n 300n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set zero = $&ns

* n-well, p-well at zero bias
alter @vnw[dc] = $vnw0 - 0.1
tran 1n 300n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set nw_m100 = $&ns
alter @vnw[dc] = $vnw0 - 0.05
tran 1n 300n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set nw_m050 = $&ns
alter @vnw[dc] = $vnw0 + 0.05
tran 1n 300n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set nw_p050 = $&ns
alter @vnw[dc] = $vnw0 + 0.1
tran 1n 300n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set nw_p100 = $&ns
alter @vnw[dc] = $vnw0

* p-well, n-well at zero bias
alter @vpw[dc] = $vpw0 - 0.1
tran 1n 300n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set pw_m100 = $&ns
alter @vpw[dc] = $vpw0 - 0.05
tran 1n 300n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set pw_m050 = $&ns
alter @vpw[dc] = $vpw0 + 0.05
tran 1n 300n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set pw_p050 = $&ns
alter @vpw[dc] = $vpw0 + 0.1
tran 1n 300n 0 0.1n
meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let ns = delay * 1e9
set pw_p100 = $&ns
alter @vpw[dc] = $vpw0

echo "delay_zero_ns = $zero"
echo "delay_nw_m100_ns = $nw_m100"
echo "delay_nw_m050_ns = $nw_m050"
echo "delay_nw_p050_ns = $nw_p050"
echo "delay_nw_p100_ns = $nw_p100"
echo "delay_pw_m100_ns = $pw_m100"
echo "delay_pw_m050_ns = $pw_m050"
echo "delay_pw_p050_ns = $pw_p050"
echo "delay_pw_p100_ns = $pw_p100"
.endc
.end
