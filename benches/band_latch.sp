the control's band latch: writes of one LAUNCH low time, holds through the period and the clear
* the extracted bandbit alone, with CK as the control's launch_n and CKN as its LAUNCH. The latch is
* written while CK is high, for 30 ns here, a CLK low time of 30% of its period. Q and QN are read 1 ns
* before the inputs change again, which is at the end of each write, 19 ns after CK falls and at the
* ends of the holds. Q and QN each drive an inverter, as in the control.
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
va a 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
vck ck 0 pwl(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0 250n 0 250.1n {vdd} 280n {vdd} 280.1n 0
+ 450n 0 450.1n {vdd} 480n {vdd} 480.1n 0)
vckn ckn 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 80n 0 80.1n {vdd} 250n {vdd} 250.1n 0 280n 0 280.1n {vdd}
+ 450n {vdd} 450.1n 0 480n 0 480.1n {vdd})
vrnn rnn 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 500n 0 500.1n {vdd} 520n {vdd} 520.1n 0)
xband a ck ckn rnn q qn vdd vss bandbit
xlq q lq vdd vss inv_1
xlqn qn lqn vdd vss inv_1

.options bypass=1 klu
.control
set num_threads=1
let supply = @vdd[dc]
echo "supply $&supply"
save q qn ck
tran 0.1n 600n 0 0.1n

* sample times in ns, the case, and the level that Q holds there
set times = ( 19 39 79 99 199 279 299 399 479 499 519 599 )
set cases = ( clear hold_0 writing_1 written_1 hold_1_a_high writing_0 written_0 hold_0_a_low writing_1_again written_1_again clear_in_hold hold_after_clear )
set high_q = ( 0 0 1 1 1 0 0 0 1 1 0 0 )
let taken = 0
let index = 1
while index le 12
  set index = $&index
  let at = $times[$index] * 1e-9
  meas tran level find v(q) at=$&at
  echo "sample bandbit $cases[$index] Q $high_q[$index] $&level"
  meas tran level find v(qn) at=$&at
  let inverse = 1 - $high_q[$index]
  echo "sample bandbit $cases[$index] QN $&inverse $&level"
  let taken = taken + 2
  let index = index + 1
end
echo "samples $&taken"

* the writes' delays, from CK's rise to Q's crossing of half the supply
let half = supply / 2
meas tran write_1 trig v(ck) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran write_0 trig v(ck) val=$&half rise=2 targ v(q) val=$&half fall=1
let write_1_ns = write_1 * 1e9
let write_0_ns = write_0 * 1e9
echo "write_1_ns = $&write_1_ns"
echo "write_0_ns = $&write_0_ns"
.endc
.end
