Bagot ToT against charge at a 2 fC threshold, each charge from its own operating point
.include spice/channel.spice
.include spice/fixture.spice

.param threshold_setting = {threshold_nominal}
.param charge_setting = 2f

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip charge={charge_setting} start=1u
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_setting}

.control
save v(xchannel.out) v(vbl) v(hit) v(avdd)
let supply = 0
let failures = 0

* 2 fC threshold: the lowest VTHR at which a 2 fC pulse still fires HIT
let deep = 0.26
let shallow = 0.375
let step = 0
while step lt 9
  let middle = (deep + shallow)/2
  alterparam threshold_setting = $&middle
  reset
  tran 0.5n 1.4u
  let supply = v(avdd)[0]
  let peak = -1
  let out_before = -1
  let baseline_before = 1
  let hit_before = 1
  meas tran peak max v(hit) from=1u to=1.4u
  meas tran out_before avg v(xchannel.out) from=0.5u to=0.975u
  meas tran baseline_before find v(vbl) at=0.99u
  meas tran hit_before max v(hit) from=0.5u to=0.99u
  if (peak lt 0) or (abs(out_before - baseline_before) gt 5e-3) or (hit_before gt 0.1*supply)
    let failures = failures + 1
  end
  if peak gt supply/2
    let shallow = middle
  else
    let deep = middle
  end
  let step = step + 1
end
alterparam threshold_setting = $&shallow
echo "threshold_2fc_v $&shallow" > threshold.txt

* ToT at each charge
echo "# charge_fc tot_us" > tot.txt
foreach charge 3 5 10 20 50 100
  let charge_value = $charge*1e-15
  alterparam charge_setting = $&charge_value
  reset
  let stop = 1.6u + $charge*1e-15/40n
  tran 1n $&stop
  let out_before = -1
  let baseline_before = 1
  let hit_before = 1
  let rise = -1
  let fall = -1
  meas tran out_before avg v(xchannel.out) from=0.5u to=0.975u
  meas tran baseline_before find v(vbl) at=0.99u
  meas tran hit_before max v(hit) from=0.5u to=0.99u
  let half = supply/2
  meas tran rise when v(hit)=$&half rise=1
  meas tran fall when v(hit)=$&half fall=1
  if (abs(out_before - baseline_before) gt 5e-3) or (hit_before gt 0.1*supply) or (rise lt 0) or (fall lt rise)
    let failures = failures + 1
    echo "$charge -1" >> tot.txt
  else
    let tot_us = (fall - rise)*1e6
    echo "$charge $&tot_us" >> tot.txt
  end
end
print shallow failures
if failures gt 0
  echo "failed: $&failures runs missed their baseline or a measure" >> tot.txt
end
.endc
.end
