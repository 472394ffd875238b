Bagot start-up: AVDD ramped on the whole channel, then IREF arriving 1 ms after AVDD
.include spice/channel.spice
.include spice/fixture.spice

.param reference_initial = 10u
.param reference_arrival = 1n

vdd avdd 0 pwl(0 0 1u {vdd})
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal} initial={reference_initial} arrival={reference_arrival}

.control
* each bias current is read at its output device in the bias network
save v(avdd) v(xchannel.out) v(vbl) v(hit)
save @n.xchannel.xcore.xbias.xmfoldcasc.nsg13_lv_nmos[ids] @n.xchannel.xcore.xbias.xmsinkcasc.nsg13_lv_pmos[ids]
save @n.xchannel.xcore.xbias.xmvcascasc.nsg13_lv_pmos[ids] @n.xchannel.xcore.xbias.xmtailcasc.nsg13_lv_nmos[ids]
save @n.xchannel.xcore.xbias.xmholdcasc.nsg13_lv_nmos[ids] @n.xchannel.xcore.xbias.xmreplcasc.nsg13_lv_pmos[ids]
save @n.xchannel.xcore.xbias.xmdisccasc.nsg13_lv_nmos[ids] @n.xchannel.xcore.xbias.xmcasc.nsg13_lv_nmos[ids]
tran 20n 120u
let fold = @n.xchannel.xcore.xbias.xmfoldcasc.nsg13_lv_nmos[ids]
let sink = @n.xchannel.xcore.xbias.xmsinkcasc.nsg13_lv_pmos[ids]
let vcas = @n.xchannel.xcore.xbias.xmvcascasc.nsg13_lv_pmos[ids]
let tail = @n.xchannel.xcore.xbias.xmtailcasc.nsg13_lv_nmos[ids]
let hold = @n.xchannel.xcore.xbias.xmholdcasc.nsg13_lv_nmos[ids]
let replica = @n.xchannel.xcore.xbias.xmreplcasc.nsg13_lv_pmos[ids]
let disc = @n.xchannel.xcore.xbias.xmdisccasc.nsg13_lv_nmos[ids]
let cascode = @n.xchannel.xcore.xbias.xmcasc.nsg13_lv_nmos[ids]
let supply_95 = 0.95*v(avdd)[length(v(avdd)) - 1]
meas tran supply_up when v(avdd)=$&supply_95 rise=1
let settle = 0
foreach branch fold cascode sink vcas tail hold replica disc
  let current = $branch
  let error = abs(current/current[length(current) - 1] - 1)
  let last = -1
  meas tran last when error=0.02 cross=last
  if last gt settle
    let settle = last
  end
end
let settle_us = 1e6*(settle - supply_up)
let baseline_error = abs(v(xchannel.out) - v(vbl))
let ready = 0
let last = -1
meas tran last when baseline_error=5e-3 cross=last
let ready = last
let last = -1
meas tran last when v(hit)=0.6 cross=last
if last gt ready
  let ready = last
end
let ready_us = 1e6*(ready - supply_up)
let final = length(baseline_error) - 1
let final_error = baseline_error[final]
let hit_level = v(hit)
let final_hit = hit_level[final]
if (final_error lt 5e-3) and (final_hit lt 0.6)
  print settle_us ready_us
else
  echo "the channel was not ready at the end of the run"
end

* IREF arriving 1 ms after AVDD: the channel must still come up by itself
alterparam reference_initial = 0
alterparam reference_arrival = 1m
reset
tran 100n 1.12m
let baseline_error = abs(v(xchannel.out) - v(vbl))
let last = -1
meas tran last when baseline_error=5e-3 cross=last
let ready = last
let last = -1
meas tran last when v(hit)=0.6 cross=last
if last gt ready
  let ready = last
end
let late_ready_us = 1e6*(ready - 1m)
let final = length(baseline_error) - 1
let final_error = baseline_error[final]
let hit_level = v(hit)
let final_hit = hit_level[final]
if (final_error lt 5e-3) and (final_hit lt 0.6)
  print late_ready_us
else
  echo "with IREF late, the channel was not ready at the end of the run"
end
.endc
.end
