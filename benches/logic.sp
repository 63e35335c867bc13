truth tables of the logic cells and the sequence of the reset flip-flop
vdd vdd 0 dc {vdd}
vss vss 0 dc 0

* gates: A B steps 00 01 11 10 00, 20 ns each
va a 0 pwl(0n 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)
vb b 0 pwl(0n 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
xinv1 a inv1_y vdd vss inv_1
xinv2 a inv2_y vdd vss inv_2
xnand a b nand_y vdd vss nand2
xnor a b nor_y vdd vss nor2

* flip-flop: 24 phases of 20 ns
vd d 0 pwl(0n 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd}
+ 200n {vdd} 200.1n 0 220n 0 220.1n {vdd})
vck ck 0 pwl(0n 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 140n 0 140.1n {vdd} 180n {vdd} 180.1n 0 240n 0 240.1n {vdd}
+ 300n {vdd} 300.1n 0 320n 0 320.1n {vdd} 340n {vdd} 340.1n 0 380n 0 380.1n {vdd} 400n {vdd} 400.1n 0
+ 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0)
vrn rn 0 pwl(0n 0 20n 0 20.1n {vdd} 260n {vdd} 260.1n 0 280n 0 280.1n {vdd} 360n {vdd} 360.1n 0 420n 0 420.1n {vdd})
xdff d ck rn q qn vdd vss dffr

* a fan-out of one on every output
xl1 inv1_y l1 vdd vss inv_1
xl2 inv2_y l2 vdd vss inv_1
xl3 nand_y l3 vdd vss inv_1
xl4 nor_y l4 vdd vss inv_1
xl5 q l5 vdd vss inv_1
xl6 qn l6 vdd vss inv_1

.options bypass=1 klu
.control
set num_threads=1
let supply = @vdd[dc]
echo "supply $&supply"
save inv1_y inv2_y nand_y nor_y q qn
tran 0.1n 480n 0 0.1n
let taken = 0

* each output 1 ns before its inputs change again
set steps = ( a0b0 a0b1 a1b1 a1b0 a0b0_again )
set inverted = ( 1 1 0 0 1 )
set nand = ( 1 1 0 1 1 )
set nor = ( 1 0 0 0 1 )
let step = 1
while step le 5
  set step = $&step
  let at = (20 * step - 1) * 1e-9
  meas tran level find v(inv1_y) at=$&at
  echo "sample inv_1 $steps[$step] Y $inverted[$step] $&level"
  meas tran level find v(inv2_y) at=$&at
  echo "sample inv_2 $steps[$step] Y $inverted[$step] $&level"
  meas tran level find v(nand_y) at=$&at
  echo "sample nand2 $steps[$step] Y $nand[$step] $&level"
  meas tran level find v(nor_y) at=$&at
  echo "sample nor2 $steps[$step] Y $nor[$step] $&level"
  let taken = taken + 4
  let step = step + 1
end

set phases = ( reset_ck_low_start release_ck_low_d1 capture_1 ck_high_d0 fall_d0 ck_low_d1 ck_low_d0 capture_0 ck_high_d1 fall_d1 ck_low_d0_again ck_low_d1_again capture_1_again reset_ck_high release_ck_high fall_after_release capture_after_high_release fall_hold reset_ck_low rise_in_reset fall_in_reset release_ck_low capture_after_low_release fall_end )
set high_q = ( 0 0 1 1 1 1 1 0 0 0 0 0 1 0 0 0 1 1 0 0 0 0 1 1 )
set high_qn = ( 1 1 0 0 0 0 0 1 1 1 1 1 0 1 1 1 0 0 1 1 1 1 0 0 )
let phase = 1
while phase le 24
  set phase = $&phase
  let at = (20 * phase - 1) * 1e-9
  meas tran level find v(q) at=$&at
  echo "sample dffr $phases[$phase] Q $high_q[$phase] $&level"
  meas tran level find v(qn) at=$&at
  echo "sample dffr $phases[$phase] QN $high_qn[$phase] $&level"
  let taken = taken + 2
  let phase = phase + 1
end
echo "samples $&taken"
.endc
.end
