sensor gap and replica delay of the island together, on the region of the fs lock point
vdd vdd 0 dc {vdd}
vddr vddr 0 dc {vdd}
vss vss 0 dc 0
vnw vnw 0 dc {vdd}
vpw vpw 0 dc 0
vlaunch launch 0 pulse(0 {vdd} 5n 100p 100p 30u 60u)
vin in 0 pulse(0 {vdd} 5n 100p 100p 400n 800n)
xisland in out tap vddr vss vnw vpw launch sn sp vdd island
xload tap tap_n vdd vss inv_1

* the comparator as the generator wires it, outputs open, so that each sensor
* output carries the comparator's input as its load
vrn rn 0 dc {vdd}
xcomp launch sn sp rn nslow pslow balanced decided pulse vdd vss thcomp
.control
set num_threads=1
let level = @vdd[dc]
set supply = $&level
echo "supply $supply"
let level = @vdd[dc] / 2
set half = $&level

* both sensors and the replica from one launch; a missing edge keeps its -1
foreach vp 0.25 0.30 0.35 0.40
  alter @vpw[dc] = $vp
  foreach vn 1.45 1.55 1.65 1.75 1.85 1.95
    alter @vnw[dc] = $vn
    let tn = -1
    let tp = -1
    let tr = -1
    stop when v(sn) gt $half when v(sp) gt $half when v(out) gt $half
    tran 1n 1u 0 0.1n
    meas tran tn when v(sn)=$half rise=1
    meas tran tp when v(sp)=$half rise=1
    meas tran tr when v(out)=$half rise=1
    delete all
    let dn = (tn - 5.05e-9) * 1e9 * (tn gt 0) - (tn lt 0)
    let dp = (tp - 5.05e-9) * 1e9 * (tp gt 0) - (tp lt 0)
    let dr = (tr - 5.05e-9) * 1e9 * (tr gt 0) - (tr lt 0)
    echo "grid $vp $vn $&dn $&dp"
    echo "replica $vp $vn $&dr"
  end
end
.endc
.end
