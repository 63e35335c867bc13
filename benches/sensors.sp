threshold sensor delays over both wells, and a relaunch in the comparator's window
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vnw vnw 0 dc {vdd}
vpw vpw 0 dc 0
vlaunch launch 0 pulse(0 {vdd} 5n 100p 100p 30u 60u)
xn launch sn vdd vss vnw vpw sensor_n
xp launch sp vdd vss vnw vpw sensor_p

* the comparator as the generator wires it, outputs open, so that each sensor
* output carries the comparator's input as its load
vrn rn 0 dc {vdd}
xcomp launch sn sp rn nslow pslow balanced decided pulse vdd vss thcomp

* edges that each grid run waits for: 2 maps both sensors for the datasheet, and
* 1 stops at the first edge, which is all that the window's rows need in CI
.param grid_edges=2
.csparam grid_edges={grid_edges}
.control
set num_threads=1
let level = @vdd[dc]
set supply = $&level
let level = @vdd[dc] / 2
set half = $&level
let level = @vdd[dc] * 0.1
set low = $&level
let level = @vdd[dc] * 0.9
set high = $&level
let level = @vdd[dc] * 0.95
set top = $&level
let bias = @vnw[dc]
set vnw0 = $&bias
echo "supply $supply"
echo "grid_edges $&grid_edges"

* a failed edge measure keeps the -1 set before it: no edge in the window
* zero bias, with a window long enough for the slowest corner; the run goes on
* past 90% of both outputs for their rise times
let tn = -1
let tp = -1
let rise_n = -1
let rise_p = -1
stop when v(sn) gt $top when v(sp) gt $top
tran 1n 30u 0 0.2n
meas tran tn when v(sn)=$half rise=1
meas tran tp when v(sp)=$half rise=1
meas tran rise_n trig v(sn) val=$low rise=1 targ v(sn) val=$high rise=1
meas tran rise_p trig v(sp) val=$low rise=1 targ v(sp) val=$high rise=1
delete all
let dn = (tn - 5.05e-9) * 1e9 * (tn gt 0) - (tn lt 0)
let dp = (tp - 5.05e-9) * 1e9 * (tp gt 0) - (tp lt 0)
echo "zero $&dn $&dp"
let en = rise_n * 1e9 * (rise_n gt 0) - (rise_n lt 0)
let ep = rise_p * 1e9 * (rise_p gt 0) - (rise_p lt 0)
echo "edge $&en $&ep"

* grid of both wells, in a window of two comparator periods
foreach vp 0 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40
  alter @vpw[dc] = $vp
  foreach vn 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85 1.90 1.95
    alter @vnw[dc] = $vn
    let tn = -1
    let tp = -1
    if grid_edges eq 1
      stop when v(sn) gt $half
      stop when v(sp) gt $half
    else
      stop when v(sn) gt $half when v(sp) gt $half
    end
    tran 1n 400n 0 0.2n
    meas tran tn when v(sn)=$half rise=1
    meas tran tp when v(sp)=$half rise=1
    delete all
    let dn = (tn - 5.05e-9) * 1e9 * (tn gt 0) - (tn lt 0)
    let dp = (tp - 5.05e-9) * 1e9 * (tp gt 0) - (tp lt 0)
    echo "grid $vp $vn $&dn $&dp"
  end
end

* below the N-well limit at VPW 0, to place the sf balance that the limits forbid
if grid_edges eq 2
  alter @vpw[dc] = 0
  foreach vn 0.50 0.55 0.60 0.65 0.70 0.75
    alter @vnw[dc] = $vn
    let tn = -1
    let tp = -1
    stop when v(sn) gt $half when v(sp) gt $half
    tran 1n 400n 0 0.2n
    meas tran tn when v(sn)=$half rise=1
    meas tran tp when v(sp)=$half rise=1
    delete all
    let dn = (tn - 5.05e-9) * 1e9 * (tn gt 0) - (tn lt 0)
    let dp = (tp - 5.05e-9) * 1e9 * (tp gt 0) - (tp lt 0)
    echo "beyond 0 $vn $&dn $&dp"
  end
end

* the comparator's timing: launch high for 170 ns of every 200 ns, three periods
alter @vlaunch[pulse] = [ 0 $supply 5n 100p 100p 170n 200n ]
foreach vp 0 0.40
  alter @vpw[dc] = $vp
  foreach vn 0.80 $vnw0 1.95
    alter @vnw[dc] = $vn
    tran 1n 620n 0 0.2n
    foreach period 1 2 3
      let t0 = 5.05e-9 + ($period - 1) * 200e-9
      let tn = -1
      let tp = -1
      meas tran tn when v(sn)=$half rise=$period
      meas tran tp when v(sp)=$half rise=$period
      let dn = (tn - t0) * 1e9 * (tn gt 0) - (tn lt 0)
      let dp = (tp - t0) * 1e9 * (tp gt 0) - (tp lt 0)
      let next = t0 + 199e-9
      meas tran sn_next find v(sn) at=$&next
      meas tran sp_next find v(sp) at=$&next
      meas tran xn_next find v(xn.x1.x) at=$&next
      meas tran xp_next find v(xp.x1.x) at=$&next
      let left = (sn_next gt $half) + (sp_next gt $half) + (xn_next gt $half) + (xp_next lt $half)
      echo "window $vp $vn $period $&dn $&dp $&left"
    end
  end
end
.endc
.end
