phase-frequency detector on the divider and the replica: pairing, arming, slip, re-arming and a reset in operation
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vnw vnw 0 dc {vdd}
vpw vpw 0 dc 0
vddr vddr 0 dc {vdd}
vclk clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
vreset reset_n 0 pwl(0 0 10n 0 10.1n {vdd})
* without the control the counter is never cleared, and it runs on after the stretch, which leaves RN high
xdivider clk reset_n vdd p launch rn q2 q4 vdd vss divider
xreplica p r tap vddr vss vnw vpw replica
xpfd p r tap rn long short flag vdd vss pfd

* spare replica for the calibration, its output and tap loaded as the pfd loads the first
vddc vddc 0 dc {vdd}
vcal cal 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
xcal cal cal_out cal_tap vddc vss vnw vpw replica
xcal_out cal_out cal_out_n vdd vss inv_1
xcal_tap cal_tap cal_tap_n vdd vss inv_1

* maximum step of the main run in ns; signoff sim --at max_step=0.5 sets another
.param max_step=0.2
.csparam max_step={max_step}
.options bypass=1 klu
.control
set num_threads=1
let supply = @vdd[dc]
set supply = $&supply
let half = supply / 2
set half = $&half
echo "supply $supply"
echo "step $&max_step"
let step_s = max_step * 1e-9
set step_s = $&step_s

* times in ns: the clock's first rising edge and its period; RESET_N rises at
* 10 ns, so RN rises at the 20th edge and P at the 21st
let period = 100
let first_edge = 50
echo "clock $&period $&first_edge"
let first_launch = first_edge + 20 * period

* calibration: the spare replica's delay at VDD/2 against its supply, with the
* clock stopped; each target is reached by the secant method in 1/delay, which
* is close to linear in VDDR, and every point is kept for the plan below
save cal cal_out
alter @vclk[pulse] = [ 0 0 50n 100p 100p 49.9n 100n ]
let table_v = vector(40)
let table_d = vector(40)
let points = 0
let cal_ns = 0
let goals = vector(4)
let goals[0] = 100
let goals[1] = 200
let goals[2] = 270
let goals[3] = 311
let goal = 0
let pass = 0
echo "timing begin calibration"
rusage all
while goal lt 4
  if points lt 2
    let try = supply + 0.1 * (points + 1)
    let window = 300
  else
    let want = goals[goal]
    let try = va + (vb - va) * (1 / want - 1 / da) / (1 / db - 1 / da)
    let try = try * (try gt 0.6) + 0.6 * (try le 0.6)
    let try = try * (try lt 1.9) + 1.9 * (try ge 1.9)
    let window = 1.2 * want + 20
  end
  set try = $&try
  let stop_s = window * 1e-9
  set stop_s = $&stop_s
  alter @vddc[dc] = $try
  tran 1n $stop_s 0 0.3n
  let took = window
  if vecmax(v(cal_out)) gt $half
    meas tran cal_delay trig v(cal) val=$half rise=1 targ v(cal_out) val=$half rise=1
    let took = cal_delay * 1e9
  end
  set took = $&took
  destroy all
  let cal_ns = cal_ns + window
  echo "calibration $try $took"
  let table_v[points] = $try
  let table_d[points] = $took
  let points = points + 1
  if points eq 1
    let va = $try
    let da = $took
  end
  if points eq 2
    let vb = $try
    let db = $took
  end
  if points gt 2
    let want = goals[goal]
    if abs(1 / da - 1 / want) gt abs(1 / db - 1 / want)
      let va = $try
      let da = $took
    else
      let vb = $try
      let db = $took
    end
    let pass = pass + 1
    if abs($took - want) lt 0.001 * want
      let pass = 6
    end
    if pass ge 6
      let goal = goal + 1
      let pass = 0
    end
  end
end
rusage all
echo "timing end calibration $&cal_ns"
alter @vclk[pulse] = [ 0 $supply 50n 100p 100p 49.9n 100n ]
alter @vcal[pulse] = [ 0 0 5n 100p 100p 1u 2u ]

* the plan: a target delay for each launch, 23 launches after power-up (the
* last cut short by the reset in operation) and 3 after it; a 0 marks the
* sweep, whose errors against the P high time are placed once the run has
* measured that time and the delay of the last ramp launch
set plan = ( 270 270 311 311 265 240 215 185 160 130 100 0 0 0 0 0 0 0 0 0 0 0 100 103 103 103 )
set errors = ( 0 0.25 -0.25 0.5 -0.5 1 -1 3 -3 8 -8 )
let launches = 26
let before = 23
let reference = 10
let reset_fall = first_launch + (before - 1) * 2 * period + 20
let reset_rise = reset_fall + 50
let second_launch = reset_rise + 30 + 20 * period
echo "reset 0 10.05"
let at = reset_fall + 0.05
let until = reset_rise + 0.05
echo "reset $&at $&until"
let at = first_launch
echo "case long_270 $&at"
let at = first_launch + 2 * 2 * period
echo "case long_311 $&at"
let at = first_launch + 4 * 2 * period
echo "case ramp $&at"
let sweep_start = first_launch + 11 * 2 * period
echo "case sweep $&sweep_start"
let at = first_launch + 22 * 2 * period
echo "case reset $&at"
echo "case rearm $&second_launch"
let stop_ns = second_launch + 2 * 2 * period + 190
echo "stop $&stop_ns"

let pulse = vector(14)
let pulse[0] = 0
let pulse[1] = 0
let pulse[2] = 10e-9
let pulse[3] = 0
let pulse[4] = 10.1e-9
let pulse[5] = supply
let pulse[6] = reset_fall * 1e-9
let pulse[7] = supply
let pulse[8] = (reset_fall + 0.1) * 1e-9
let pulse[9] = 0
let pulse[10] = reset_rise * 1e-9
let pulse[11] = 0
let pulse[12] = (reset_rise + 0.1) * 1e-9
let pulse[13] = supply
alter @vreset[pwl] = pulse
let stop_s = stop_ns * 1e-9
set stop_s = $&stop_s
let pause_s = (sweep_start - 20) * 1e-9
set pause_s = $&pause_s
save p r tap long short flag rn

* VDDR for each launch, by interpolation in 1/delay between the nearest
* calibration points, stepped in 2 ns just before the launch; after a delay
* above two P high times a step to a shorter one waits until the previous
* edge has left the chain, so that edge keeps its delay. The first round
* sets the plan on a P high time of one period, and after the pause the
* second round places the sweep on the measured P high time, corrected by
* the measured delay of the last ramp launch.
let p_high = period
let scale = 1
let round = 0
while round lt 2
  let steps = vector(4 * launches)
  let launch = 0
  let previous = 0
  let swept = 1
  foreach planned $plan
    let target = $planned
    if target eq 0
      set swept = $&swept
      let target = (p_high + $errors[$swept]) * scale
      let swept = swept + 1
    end
    let below = -1
    let above = -1
    let index = 0
    while index lt points
      if table_d[index] le target
        if below lt 0
          let below = index
        else
          if table_d[index] gt table_d[below]
            let below = index
          end
        end
      else
        if above lt 0
          let above = index
        else
          if table_d[index] lt table_d[above]
            let above = index
          end
        end
      end
      let index = index + 1
    end
    let near = below
    let far = above
    if below lt 0
      let near = above
      let far = -1
      let index = 0
      while index lt points
        if index ne near
          if far lt 0
            let far = index
          else
            if table_d[index] lt table_d[far]
              let far = index
            end
          end
        end
        let index = index + 1
      end
    end
    if above lt 0
      let far = -1
      let index = 0
      while index lt points
        if index ne near
          if far lt 0
            let far = index
          else
            if table_d[index] gt table_d[far]
              let far = index
            end
          end
        end
        let index = index + 1
      end
    end
    let d0 = table_d[near]
    let d1 = table_d[far]
    let v0 = table_v[near]
    let v1 = table_v[far]
    let level = v0 + (v1 - v0) * (1 / target - 1 / d0) / (1 / d1 - 1 / d0)
    if round eq 1
      echo "plan $&launch $&target $&level"
    end

    let at = first_launch + launch * 2 * period - 4
    if launch ge before
      let at = second_launch + (launch - before) * 2 * period - 4
    end
    if launch eq before
      let at = reset_rise + 200
    end
    if previous gt 2 * period
      if target lt previous
        let at = at + 4 + previous - 2 * period + 5
      end
    end
    let slot = 4 * launch
    if launch eq 0
      let steps[0] = 0
      let steps[1] = level
      let steps[2] = 1e-9
      let steps[3] = level
    else
      let steps[slot] = at * 1e-9
      let steps[slot + 1] = steps[slot - 1]
      let steps[slot + 2] = (at + 2) * 1e-9
      let steps[slot + 3] = level
    end
    let previous = target
    let launch = launch + 1
  end
  alter @vddr[pwl] = steps

  if round eq 0
    echo "timing begin run"
    rusage all
    stop when time gt $pause_s
    * at a 0.3 ns step this deck's tt pulse widths were up to 0.34 ns off a
    * 0.1 ns run, in steps that followed the time grid; at 0.2 ns, 0.06 ns
    tran 1n $stop_s 0 $step_s
    delete all
    let nth = reference + 1
    set nth = $&nth
    meas tran high_time trig v(p) val=$half rise=$nth targ v(p) val=$half fall=$nth
    meas tran ramp_delay trig v(p) val=$half rise=$nth targ v(r) val=$half rise=$nth
    let p_high = high_time * 1e9
    let scale = $plan[$nth] / (ramp_delay * 1e9)
    echo "pause $&p_high $&scale"
  else
    resume
    rusage all
    echo "timing end run $&stop_ns"
  end
  let round = round + 1
end

* every crossing of VDD/2, in ns to 1 fs, split in whole and fraction to keep the digits
foreach signal p r tap long short flag rn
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
