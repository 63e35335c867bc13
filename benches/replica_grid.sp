replica delay over the sensor bench's grid of both wells, for the behavioural loop model
vddr vddr 0 dc {vdd}
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vnw vnw 0 dc {vdd}
vpw vpw 0 dc 0
vin in 0 pulse(0 {vdd} 2n 100p 100p 400n 800n)
xdut in out tap vddr vss vnw vpw replica
xload tap tap_n vdd vss inv_1

* grid = 1 runs the grid of the sensor bench; check_vpw and check_vnw, when
* not negative, add one run at that point, for the model's comparison
.param grid=1 check_vpw=-1 check_vnw=-1
.csparam grid={grid}
.csparam check_vpw={check_vpw}
.csparam check_vnw={check_vnw}
.control
set num_threads=1
let level = @vddr[dc]
set supply = $&level
let level = @vddr[dc] / 2
set half = $&level
echo "supply $supply"

* a failed measure keeps the -1 set before it: no edge within 400 ns
if grid eq 1
  foreach vp 0 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40
    alter @vpw[dc] = $vp
    foreach vn 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85 1.90 1.95
      alter @vnw[dc] = $vn
      let delay = -1
      stop when v(out) gt $half
      tran 1n 400n 0 0.1n
      meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
      delete all
      let ns = delay * 1e9 * (delay gt 0) - (delay lt 0)
      echo "replica $vp $vn $&ns"
    end
  end
end

if check_vpw ge 0
  alter @vpw[dc] = check_vpw
  alter @vnw[dc] = check_vnw
  let delay = -1
  stop when v(out) gt $half
  tran 1n 400n 0 0.1n
  meas tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
  delete all
  let ns = delay * 1e9 * (delay gt 0) - (delay lt 0)
  let vp = check_vpw
  let vn = check_vnw
  echo "point $&vp $&vn $&ns"
end
.endc
.end
