Bagot operating point at the bench's DC, every node written to operating_point.txt for make nodeset
.include spice/channel.spice
.include spice/fixture.spice

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

.control
op
set width=1000
print all > operating_point.txt
let out = v(xchannel.out)
print out
.endc
.end
