Bagot channel on transistors at 50 fC, the model's comparison
.include spice/channel.spice
.include spice/fixture.spice

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip charge=50f start=1u
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

.control
save v(xchannel.out) v(vbl) v(hit) v(avdd)
tran 0.5n 3u
let half = 0.5*v(avdd)[0]
meas tran out_before avg v(xchannel.out) from=0.5u to=0.975u
meas tran baseline_before find v(vbl) at=0.99u
meas tran hit_before max v(hit) from=0.5u to=0.99u
meas tran hit_rise when v(hit)=$&half rise=1
meas tran hit_fall when v(hit)=$&half fall=1
let settle_mv = 1000*abs(out_before - baseline_before)
let tot_ns = 1e9*(hit_fall - hit_rise)
let rise_ns = 1e9*(hit_rise - 1u)
print settle_mv hit_before tot_ns rise_ns
.endc
.end
