replica at fs after a 5% sag of VDD and VDDR, at the planned lock point and with the wells at their limits
.lib KIT_LIBRARY fs
.include EXTRACTED_REPLICA
.temp 27
vddr vddr 0 dc 1.2
vss vss 0 dc 0
vnw vnw 0 dc 1.75
vpw vpw 0 dc 0.33
vin in 0 pulse(0 1.2 2n 100p 100p 400n 800n)
xdut in out tap vddr vss vnw vpw replica
.control
set num_threads=1

* planned fs lock point at nominal supplies
tran 1n 500n 0 0.1n
meas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
let ns = delay * 1e9
set locked = $&ns

* the same wells after the sag
alter @vddr[dc] = 1.14
alter @vin[pulse] = [ 0 1.14 2n 100p 100p 400n 800n ]
tran 1n 500n 0 0.1n
meas tran delay trig v(in) val=0.57 rise=1 targ v(out) val=0.57 rise=1
let ns = delay * 1e9
set sagged = $&ns

* VPW at its 0.37 V clamp and VNW back at VDD, the most the rules allow
alter @vpw[dc] = 0.37
alter @vnw[dc] = 1.14
tran 1n 500n 0 0.1n
meas tran delay trig v(in) val=0.57 rise=1 targ v(out) val=0.57 rise=1
let ns = delay * 1e9
set recovered = $&ns

echo "fs_locked_delay_ns = $locked"
echo "fs_sag_delay_ns = $sagged"
echo "fs_sag_best_delay_ns = $recovered"
.endc
.end
