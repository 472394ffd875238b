Bagot threshold in charge at the nominal 2 fC setting of VTHR
.include spice/channel.spice
.include spice/fixture.spice

.param charge_setting = 2f

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip charge={charge_setting} start=1u
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

.control
save v(xchannel.out) v(vbl) v(hit) v(avdd)
let failures = 0
let fires = 0

* bracket: 3 fC must fire and 1 fC must not
let below = 1f
let above = 3f
let step = 0
while step lt 9
  if step eq 0
    let trial = above
  else
    if step eq 1
      let trial = below
    else
      let trial = (below + above)/2
    end
  end
  alterparam charge_setting = $&trial
  reset
  tran 0.5n 1.4u
  let peak = -1
  let out_before = -1
  let baseline_before = 1
  let hit_before = 1
  meas tran peak max v(hit) from=1u to=1.4u
  meas tran out_before avg v(xchannel.out) from=0.5u to=0.975u
  meas tran baseline_before find v(vbl) at=0.99u
  meas tran hit_before max v(hit) from=0.5u to=0.99u
  if (peak lt 0) or (abs(out_before - baseline_before) gt 5e-3) or (hit_before gt 0.1)
    let failures = failures + 1
  end
  let fires = peak gt v(avdd)[0]/2
  if step eq 0
    if fires eq 0
      let failures = failures + 1
    end
  else
    if step eq 1
      if fires eq 1
        let failures = failures + 1
      end
    else
      if fires
        let above = trial
      else
        let below = trial
      end
    end
  end
  let step = step + 1
end
if failures eq 0
  let threshold_fc = 1e15*(below + above)/2
  print threshold_fc
else
  echo "threshold outside 1 to 3 fC or a run missed its baseline"
  print failures
end
.endc
.end
