Bagot channel power after settling
.include spice/channel.spice
.include spice/fixture.spice

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

.control
save v(avdd) v(iref) vdd#branch
tran 10n 20u
meas tran supply_current avg vdd#branch from=15u to=20u
meas tran reference_volts avg v(iref) from=15u to=20u
let reference_current = 10e-6 - reference_volts/10e6
let power_uw = 1e6*(-supply_current*v(avdd)[0] + reference_current*reference_volts)
print power_uw

.endc
.end
