the control's rule table: every threshold state, delay state and flag combination as an operating point
* the extracted rule table with its inputs on sources; a delay state is its move pulse held high (ML for
* long, MS for short, MP for in band, which is the pair pulse after a comparison in band)
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vrn rn 0 dc {vdd}
vml ml 0 dc 0
vms ms 0 dc 0
vmp mp 0 dc 0
vns nslow 0 dc 0
vps pslow 0 dc 0
vdec decided 0 dc 0
vpwf pwf 0 dc 0
vpwr pwr 0 dc 0
vnwf nwf 0 dc 0
vnwr nwr 0 dc 0
vkp kp 0 dc 0
vav av 0 dc 0
xrules ml ms mp nslow pslow decided pwf pwr nwf nwr kp av rn nw_fwd nw_rev pw_fwd pw_rev keep vdd vss rules
* each output loaded by an inverter, as the level shifters will load it
xl1 nw_fwd l1 vdd vss inv_1
xl2 nw_rev l2 vdd vss inv_1
xl3 pw_fwd l3 vdd vss inv_1
xl4 pw_rev l4 vdd vss inv_1
xl5 keep l5 vdd vss inv_1

.options bypass=0
.control
set num_threads=1
let supply = @vdd[dc]
set supply = $&supply
echo "supply $supply"
* states: NSLOW, PSLOW, BALANCED (DECIDED alone) and none decided since reset
set states = ( nslow pslow balanced none )
set ns = ( 1 0 0 0 )
set ps = ( 0 1 0 0 )
set decs = ( 1 1 1 0 )
set delays = ( long short band )
let taken = 0
let s = 1
while s le 4
  set s = $&s
  alter @vns[dc] = $supply * $ns[$s]
  alter @vps[dc] = $supply * $ps[$s]
  alter @vdec[dc] = $supply * $decs[$s]
  let d = 1
  while d le 3
    set d = $&d
    alter @vml[dc] = 0
    alter @vms[dc] = 0
    alter @vmp[dc] = 0
    if $d eq 1
      alter @vml[dc] = $supply
    end
    if $d eq 2
      alter @vms[dc] = $supply
    end
    if $d eq 3
      alter @vmp[dc] = $supply
    end
    * flags by bit: pwf, pwr, nwf, nwr, kp, av
    let f = 0
    while f lt 64
      let b0 = f - 2 * floor(f / 2)
      let b1 = floor(f / 2) - 2 * floor(f / 4)
      let b2 = floor(f / 4) - 2 * floor(f / 8)
      let b3 = floor(f / 8) - 2 * floor(f / 16)
      let b4 = floor(f / 16) - 2 * floor(f / 32)
      let b5 = floor(f / 32)
      alter @vpwf[dc] = $supply * $&b0
      alter @vpwr[dc] = $supply * $&b1
      alter @vnwf[dc] = $supply * $&b2
      alter @vnwr[dc] = $supply * $&b3
      alter @vkp[dc] = $supply * $&b4
      alter @vav[dc] = $supply * $&b5
      op
      echo "point $states[$s] $delays[$d] $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&v(nw_fwd) $&v(nw_rev) $&v(pw_fwd) $&v(pw_rev) $&v(keep)"
      destroy all
      let taken = taken + 1
      let f = f + 1
    end
    let d = d + 1
  end
  let s = s + 1
end
echo "points $&taken"
.endc
.end
