Bagot OUT and HIT at 3, 20 and 100 fC, each charge from its own operating point
.include spice/channel.spice
.include spice/fixture.spice

.param charge_setting = 3f

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip charge={charge_setting} start=1u
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

.control
save v(xchannel.out) v(hit)
* one time column, then OUT and HIT
set wr_singlescale
foreach charge 3 20 100
  let charge_value = $charge*1e-15
  alterparam charge_setting = $&charge_value
  reset
  tran 1n 4u
  wrdata waveform_{$charge}fc.txt v(xchannel.out) v(hit)
  meas tran baseline find v(xchannel.out) at=0.99u
  meas tran bottom min v(xchannel.out) from=1u to=4u
  let depth_{$charge}fc_mv = 1000*(baseline - bottom)
  print depth_{$charge}fc_mv
end
.endc
.end
