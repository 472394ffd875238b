Bagot false hits with 20 mV clock-edged ripple on AVDD, leakage on, hits at three clock phases
.include spice/channel.spice
.include spice/fixture.spice

.param threshold_setting = {threshold_nominal}
.param search_charge = 2f
.param hit_scale = 0

* AVDD steps by 20 mV at every clock edge: high while the clock is high
vdd avdd 0 pulse({vdd} {vdd + 0.02} 0 0.5n 0.5n 12n 25n)
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip charge={search_charge} start=1u
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_setting}

* 2.5, 5 and 20 fC hits at 0, 7 and 16 ns after a rising clock edge
ihit_small 0 in dc 0 pulse(0 {hit_scale*2.5f/10n} 1.3u 1n 1n 9n 1)
ihit_middle 0 in dc 0 pulse(0 {hit_scale*5f/10n} 1.907u 1n 1n 9n 1)
ihit_large 0 in dc 0 pulse(0 {hit_scale*20f/10n} 2.516u 1n 1n 9n 1)

.control
save v(xchannel.out) v(vbl) v(hit) v(avdd)
let failures = 0

* 2 fC threshold with the ripple on: the lowest VTHR at which 2 fC still fires HIT
let deep = 0.26
let shallow = 0.375
let step = 0
while step lt 7
  let middle = (deep + shallow)/2
  alterparam threshold_setting = $&middle
  reset
  tran 0.5n 1.25u
  let peak = -1
  let out_before = -1
  let baseline_before = 1
  let hit_before = 1
  meas tran peak max v(hit) from=1u to=1.25u
  meas tran out_before avg v(xchannel.out) from=0.5u to=0.975u
  meas tran baseline_before find v(vbl) at=0.99u
  meas tran hit_before max v(hit) from=0.5u to=0.99u
  if (peak lt 0) or (abs(out_before - baseline_before) gt 5e-3) or (hit_before gt 0.1)
    let failures = failures + 1
  end
  if peak gt 0.6
    let shallow = middle
  else
    let deep = middle
  end
  let step = step + 1
end

* 100 clock periods from 1 us with the three hits and no search pulse
alterparam threshold_setting = $&shallow
alterparam search_charge = 0
alterparam hit_scale = 1
reset
tran 0.5n 3.5u
let out_before = -1
let baseline_before = 1
let hit_before = 1
meas tran out_before avg v(xchannel.out) from=0.5u to=0.975u
meas tran baseline_before find v(vbl) at=0.99u
meas tran hit_before max v(hit) from=0.5u to=0.99u
print shallow failures out_before baseline_before hit_before
if (failures gt 0) or (abs(out_before - baseline_before) gt 5e-3) or (hit_before gt 0.1)
  echo "failed: baseline or threshold search" > injections.txt
else
  echo "1.3e-6" > injections.txt
  echo "1.907e-6" >> injections.txt
  echo "2.516e-6" >> injections.txt
end
let hit_window = v(hit)
linearize v(hit)
wrdata hit.txt v(hit)
.endc
.end
