Bagot supply rejection from AVDD to OUT
.include spice/channel.spice
.include spice/fixture.spice

vdd avdd 0 {vdd} ac 1
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

.control
save v(xchannel.out)
ac dec 20 10k 10meg
let rejection = -db(v(xchannel.out))
wrdata psrr_curve.txt rejection
meas ac psrr_1mhz_db find rejection at=1meg
.endc
.end
