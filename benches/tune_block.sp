* hogback_tune block bench

* timing-node reference and tuning sweep
vref level 0 {vdd}
vhalf half 0 0

* bias fixture into a copy of the reference diode, stepped over the trim range
vfix fix 0 {vdd}
ibias fix vbt 10u
xbias vbt vbt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* One stage for each vtune common mode and timing-node level, all swept
* together by vhalf, which is half the differential. Copies 1 to 3 hold xa and
* xb at the low point (vdd - 1.0 V, a little under the core's vdd - Vsw - Vgs),
* copies 4 to 6 at the high point (vdd - 0.6 V). The vxa and vxb currents are
* what each pair sinks.

* copy 1: 0.85 V, low point
vcm1 cm1 0 0.85
ep1 dp1 cm1 half 0 1
en1 dn1 cm1 half 0 -1
rp1 dp1 tp1 10k
rn1 dn1 tn1 10k
vxa1 level xa1 1.0
vxb1 level xb1 1.0
vdd1 vdd1 0 {vdd}
xdut1 vdd1 0 tp1 tn1 vbt xa1 xb1 hogback_tune

* copy 2: 0.95 V, low point
vcm2 cm2 0 0.95
ep2 dp2 cm2 half 0 1
en2 dn2 cm2 half 0 -1
rp2 dp2 tp2 10k
rn2 dn2 tn2 10k
vxa2 level xa2 1.0
vxb2 level xb2 1.0
vdd2 vdd2 0 {vdd}
xdut2 vdd2 0 tp2 tn2 vbt xa2 xb2 hogback_tune

* copy 3: 1.05 V, low point
vcm3 cm3 0 1.05
ep3 dp3 cm3 half 0 1
en3 dn3 cm3 half 0 -1
rp3 dp3 tp3 10k
rn3 dn3 tn3 10k
vxa3 level xa3 1.0
vxb3 level xb3 1.0
vdd3 vdd3 0 {vdd}
xdut3 vdd3 0 tp3 tn3 vbt xa3 xb3 hogback_tune

* copy 4: 0.85 V, high point
vcm4 cm4 0 0.85
ep4 dp4 cm4 half 0 1
en4 dn4 cm4 half 0 -1
rp4 dp4 tp4 10k
rn4 dn4 tn4 10k
vxa4 level xa4 0.6
vxb4 level xb4 0.6
vdd4 vdd4 0 {vdd}
xdut4 vdd4 0 tp4 tn4 vbt xa4 xb4 hogback_tune

* copy 5: 0.95 V, high point
vcm5 cm5 0 0.95
ep5 dp5 cm5 half 0 1
en5 dn5 cm5 half 0 -1
rp5 dp5 tp5 10k
rn5 dn5 tn5 10k
vxa5 level xa5 0.6
vxb5 level xb5 0.6
vdd5 vdd5 0 {vdd}
xdut5 vdd5 0 tp5 tn5 vbt xa5 xb5 hogback_tune

* copy 6: 1.05 V, high point
vcm6 cm6 0 1.05
ep6 dp6 cm6 half 0 1
en6 dn6 cm6 half 0 -1
rp6 dp6 tp6 10k
rn6 dn6 tn6 10k
vxa6 level xa6 0.6
vxb6 level xb6 0.6
vdd6 vdd6 0 {vdd}
xdut6 vdd6 0 tp6 tn6 vbt xa6 xb6 hogback_tune

.control
set num_threads=1

* Vdsat is taken from the BSIM4 operating point of each device.
save half
foreach k 1 2 3 4 5 6
  save i(vxa$k) i(vxb$k) i(vdd$k) v(xa$k) v(xb$k)
  save v(xdut{$k}.tail_ap) v(xdut{$k}.tail_an) v(xdut{$k}.tail_bp) v(xdut{$k}.tail_bn)
  save @m.xdut{$k}.xtail_ap.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut{$k}.xtail_an.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut{$k}.xtail_bp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut{$k}.xtail_bn.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut{$k}.xsteer_a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut{$k}.xsteer_b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end

* Worst-case figures start at the far end of their reduction. They are
* printed only when all three sweeps ran, and a missing vector fails them.
let up = 1e3
let down = -1e3
let step = 1e3
let tail = 1e3
let pair = 1e3
let idd = -1
let sweeps = 0

* trim codes 0, 8 and 15 give about 0.6, 1 and 1.6 times the mid-trim tail
foreach bias 6u 10u 16u
  alter ibias dc = $bias
  let points = 0
  dc vhalf -0.45 0.45 0.025
  let points = length(half)
  if points = 37
    let sweeps = sweeps + 1

    * Steered fraction at +-0.3 V (points 12 and 24 about the zero at 18),
    * and the smallest step of the sink over the whole +-0.9 V sweep.
    foreach k 1 2 3 4 5 6
      foreach node xa xb
        let sink = -1 * unitvec(37)
        let sink = i(v{$node}$k)
        let zero = sink[18]
        let frac = (sink[24] - zero) / zero
        let up = (up + frac - abs(up - frac)) / 2
        let frac = (sink[12] - zero) / zero
        let down = (down + frac + abs(down - frac)) / 2
        let rise = vecmin(sink[1,36] - sink[0,35]) / zero
        let step = (step + rise - abs(step - rise)) / 2
      end
    end

    * half tails, every copy, over the whole sweep
    foreach k 1 2 3 4 5 6
      foreach side ap an bp bn
        let margin = -1
        let margin = vecmin(v(xdut{$k}.tail_{$side}) - @m.xdut{$k}.xtail_{$side}.msky130_fd_pr__nfet_01v8[vdsat])
        let tail = (tail + margin - abs(tail - margin)) / 2
      end
    end

    * vtune_p devices at the timing node's low point, within +-0.3 V
    foreach k 1 2 3
      foreach side a b
        let margin = -1
        let vds = v(x{$side}$k) - v(xdut{$k}.tail_{$side}p)
        let margin = vecmin(vds[12,24] - @m.xdut{$k}.xsteer_{$side}.msky130_fd_pr__nfet_01v8_lvt[vdsat][12,24])
        let pair = (pair + margin - abs(pair - margin)) / 2
      end
    end

    * vdd pin of the 0.95 V copy at zero tuning and mid trim
    if sweeps = 2
      let idd = -i(vdd2)[18]
    end
  else
    echo "tune_block: dc sweep at $bias did not complete"
  end
end

if sweeps = 3
  let steered_up_frac = up
  let steered_down_frac = down
  let min_step_pct = 100 * step
  let tail_margin_mv = 1e3 * tail
  let pair_margin_mv = 1e3 * pair
  let idd_ua = 1e6 * idd
  print steered_up_frac steered_down_frac min_step_pct tail_margin_mv pair_margin_mv idd_ua
else
  echo "tune_block: not every trim sweep completed, no figures"
end
quit
.endc
.end
