the pump control on the divider: move pulses, pulse caps, keeper and lock counter over 33 comparisons
* the extracted divider and control; LONG, SHORT, FLAG, the comparator's state and PULSE and the clamp
* flags come from sources, in the timing that the PFD and the comparator give them. IB stands in for the
* bias block, which is not built yet: a 0.5 uA source into IB.
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vclk clk 0 pwl(0 0 1u 0)
vreset reset_n 0 pwl(0 0 10n 0 10.1n {vdd})
vlong long 0 pwl(0 0 1u 0)
vshort short 0 pwl(0 0 1u 0)
vflag flag 0 pwl(0 0 1u 0)
vpulse pulse 0 pwl(0 0 1u 0)
vns nslow 0 pwl(0 0 1u 0)
vps pslow 0 pwl(0 0 1u 0)
vdec decided 0 pwl(0 0 1u 0)
vkp kp 0 pwl(0 0 1u 0)
vpwr pwr 0 pwl(0 0 1u 0)
vpwf pwf 0 dc 0
vnwf nwf 0 dc 0
vnwr nwr 0 dc 0
vav av 0 dc 0
iib vdd ib dc 0.5u
xdivider clk reset_n clrn p launch rn q2 q4 vdd vss divider
xcontrol long short flag p clk launch rn pulse nslow pslow decided pwf pwr nwf nwr kp av ib q2 q4
+ nw_fwd nw_rev pw_fwd pw_rev pair keep lock clrn vdd vss control
* each switch output loaded by an inverter, as the level shifters will load it
xl1 nw_fwd l1 vdd vss inv_1
xl2 nw_rev l2 vdd vss inv_1
xl3 pw_fwd l3 vdd vss inv_1
xl4 pw_rev l4 vdd vss inv_1
xl5 pair l5 vdd vss inv_1
xl6 keep l6 vdd vss inv_1
xl7 lock l7 vdd vss inv_1

* maximum step in ns: the loop's 0.5 ns
.param max_step=0.5
.csparam max_step={max_step}
.options bypass=0
.control
set num_threads=1
let supply = @vdd[dc]
set supply = $&supply
let half = supply / 2
set half = $&half
echo "supply $supply"
let step_s = max_step * 1e-9
set step_s = $&step_s
echo "step $&max_step"

* the plan, one entry a comparison: the delay error in ns (LONG less SHORT; positive is long, 0 is no
* error), FLAG, the state that the comparator holds (1 NSLOW, 2 PSLOW, 3 BALANCED), the sensor pulse in ns
* after 30 ns of the period, and KP and PWR (VPW below 0.02 V, and so at its floor)
set errs = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 3 2.5 5 0.5 -3 -2.5 -10 3 )
set flags = ( 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set states = ( 3 1 1 2 2 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 )
set pulses = ( 0 10 2 2 2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set kps = ( 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 )
let count = 33
* CLK runs at 50 MHz for the 20 rises of the stretch, from 50 ns, which the stretch counts whatever
* their period, and then at 10 MHz: P of comparison 1 rises at the 21st rise, at 550 ns, and falls at
* 650 ns; the errors are placed 5 ns after each of P's falls at CLK's edge, past P's own delay at every
* corner
let first = 550
let cycles = 20 + 2 * count + 2
let vclk = vector(8 * cycles)
let c = 0
while c lt cycles
  let rise = 50 + 20 * c
  let width = 10
  if c ge 20
    let rise = first + 100 * (c - 20)
    let width = 50
  end
  let vclk[8 * c] = rise * 1e-9
  let vclk[8 * c + 1] = 0
  let vclk[8 * c + 2] = (rise + 0.1) * 1e-9
  let vclk[8 * c + 3] = supply
  let vclk[8 * c + 4] = (rise + width) * 1e-9
  let vclk[8 * c + 5] = supply
  let vclk[8 * c + 6] = (rise + width + 0.1) * 1e-9
  let vclk[8 * c + 7] = 0
  let c = c + 1
end
let fall = first + 105
let overlap = 3

let vlong = vector(8 * count + 2)
let vshort = vector(8 * count + 2)
let vflag = vector(8 * count + 2)
let vpulse = vector(8 * count + 2)
let vns = vector(8 * count + 2)
let vps = vector(8 * count + 2)
let vdec = vector(8 * count + 2)
let vkp = vector(8 * count + 2)
let k = 1
while k le count
  set k = $&k
  let at = 8 * (k - 1) + 2
  let t = fall + 200 * (k - 1)
  let err = $errs[$k]
  let late = t
  let early = t
  if err gt 0
    let late = t + err
  end
  if err lt 0
    let early = t + err
  end
  let done = late + overlap
  * with FLAG, LONG and SHORT stay low, as the PFD is held in reset
  if $flags[$k] eq 1
    let early = t
    let late = t
    let done = t + overlap
  end
  echo "period $k $&t $&err $flags[$k] $states[$k] $pulses[$k] $kps[$k]"
  * LONG at the fall of P, SHORT at the replica's edge; both clear a reset overlap after the later
  let vlong[at] = (t - 0.05) * 1e-9
  let vlong[at + 1] = 0
  let vlong[at + 2] = t * 1e-9
  let vlong[at + 3] = supply * (1 - $flags[$k])
  let vlong[at + 4] = done * 1e-9
  let vlong[at + 5] = supply * (1 - $flags[$k])
  let vlong[at + 6] = (done + 0.05) * 1e-9
  let vlong[at + 7] = 0
  let vshort[at] = (early - 0.05) * 1e-9
  let vshort[at + 1] = 0
  let vshort[at + 2] = early * 1e-9
  let vshort[at + 3] = supply * (1 - $flags[$k])
  let vshort[at + 4] = done * 1e-9
  let vshort[at + 5] = supply * (1 - $flags[$k])
  let vshort[at + 6] = (done + 0.05) * 1e-9
  let vshort[at + 7] = 0
  if err gt 0
    let vshort[at] = (late - 0.05) * 1e-9
    let vshort[at + 2] = late * 1e-9
  end
  if err lt 0
    let vlong[at] = (t - 0.05) * 1e-9
  end
  * FLAG from before the fall of P to 60 ns after it
  let vflag[at] = (t - 25) * 1e-9
  let vflag[at + 1] = 0
  let vflag[at + 2] = (t - 24.95) * 1e-9
  let vflag[at + 3] = supply * $flags[$k]
  let vflag[at + 4] = (t + 60) * 1e-9
  let vflag[at + 5] = supply * $flags[$k]
  let vflag[at + 6] = (t + 60.05) * 1e-9
  let vflag[at + 7] = 0
  * the sensor pulse, 30 ns after the rise of P, PULSE ns wide at its middle (a pulse of 0 keeps its
  * points 10 ps apart, at 0 V)
  let start = t - 75
  let vpulse[at] = start * 1e-9
  let vpulse[at + 1] = 0
  let vpulse[at + 2] = (start + 0.05) * 1e-9
  let vpulse[at + 3] = supply * ($pulses[$k] gt 0)
  let wide = $pulses[$k] + 0.01 * ($pulses[$k] eq 0)
  let vpulse[at + 4] = (start + 0.05 + wide) * 1e-9
  let vpulse[at + 5] = supply * ($pulses[$k] gt 0)
  let vpulse[at + 6] = (start + 0.1 + wide) * 1e-9
  let vpulse[at + 7] = 0
  * the state and KP are written 40 ns before the period, as the comparator writes its state while
  * LAUNCH is low
  let s = $states[$k]
  let w = t - 145
  let index = 0
  while index lt 4
    let vns[at + 2 * index] = (w + 0.05 * index) * 1e-9
    let vps[at + 2 * index] = (w + 0.05 * index) * 1e-9
    let vdec[at + 2 * index] = (w + 0.05 * index) * 1e-9
    let vkp[at + 2 * index] = (w + 0.05 * index) * 1e-9
    let vns[at + 2 * index + 1] = supply * (s eq 1) * (index gt 0)
    let vps[at + 2 * index + 1] = supply * (s eq 2) * (index gt 0)
    let vdec[at + 2 * index + 1] = supply * (index gt 0)
    let vkp[at + 2 * index + 1] = supply * $kps[$k] * (index gt 0)
    let index = index + 1
  end
  if k gt 1
    let previous = k - 1
    set previous = $&previous
    let ps = $states[$previous]
    let vns[at + 1] = supply * (ps eq 1)
    let vps[at + 1] = supply * (ps eq 2)
    let vdec[at + 1] = supply
    let vkp[at + 1] = supply * $kps[$previous]
  end
  let k = k + 1
end
alter @vclk[pwl] = vclk
alter @vlong[pwl] = vlong
alter @vshort[pwl] = vshort
alter @vflag[pwl] = vflag
alter @vpulse[pwl] = vpulse
alter @vns[pwl] = vns
alter @vps[pwl] = vps
alter @vdec[pwl] = vdec
alter @vkp[pwl] = vkp
alter @vpwr[pwl] = vkp
let stop = fall + 200 * count - 50
let stop_s = stop * 1e-9
set stop_s = $&stop_s
echo "stop $&stop"
save clk rn p launch lock keep nw_fwd nw_rev pw_fwd pw_rev pair q2 q4 clrn
tran 1n $stop_s 0 $step_s
rusage time

* the level of each signal at 0, then every crossing of VDD/2, in ns to 1 fs, split in whole and
* fraction to keep the digits
foreach signal clk rn p launch lock keep nw_fwd nw_rev pw_fwd pw_rev pair q2 q4 clrn
  let level = v($signal)[0] gt $half
  echo "start $signal $&level"
  let high = v($signal) gt $half
  let samples = length(high)
  let ups = high[1, samples - 1] gt high[0, samples - 2]
  let downs = high[0, samples - 2] gt high[1, samples - 1]
  let rises = floor(mean(ups) * (samples - 1) + 0.5)
  let falls = floor(mean(downs) * (samples - 1) + 0.5)
  echo "edges $signal $&rises $&falls"
  let nth = 1
  while nth le rises
    set nth = $&nth
    meas tran crossing when v($signal)=$half rise=$nth
    let ns = floor(crossing * 1e15 + 0.5) / 1e6
    let whole = floor(ns)
    let part = ns - whole
    echo "edge $signal rise $&whole $&part"
    let nth = nth + 1
  end
  let nth = 1
  while nth le falls
    set nth = $&nth
    meas tran crossing when v($signal)=$half fall=$nth
    let ns = floor(crossing * 1e15 + 0.5) / 1e6
    let whole = floor(ns)
    let part = ns - whole
    echo "edge $signal fall $&whole $&part"
    let nth = nth + 1
  end
end
echo "complete"
.endc
.end
