Bagot front end for the model: OUT after 1, 20 and 80 fC, each from its own operating point
.include spice/channel.spice
.include spice/fixture.spice

.param charge_setting = 1f

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip charge={charge_setting} start=1u
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

.control
save v(xchannel.out) v(vbl)
alterparam charge_setting = 1f
reset
tran 0.5n 1.5u
wrdata out_1fc.txt v(xchannel.out) v(vbl)
alterparam charge_setting = 20f
reset
tran 0.5n 2.5u
wrdata out_20fc.txt v(xchannel.out) v(vbl)
alterparam charge_setting = 80f
reset
tran 0.5n 6u
wrdata out_80fc.txt v(xchannel.out) v(vbl)
.endc
.end
