holder offset
vdd avdd 0 {vdd}
xholder avdd 0 out vbl hold ibhold ibrepl holder

* bias currents as the bias network gives them
ihold ibhold 0 100n
rhold ibhold 0 10g
irepl 0 ibrepl 1.1u
rrepl ibrepl avdd 10g

vvbl vblsource 0 0.38
rvbl vblsource vbl 1k
vout out 0 0.38
vhold hold 0 0.25

.control
* OUT swept against VBL with HOLD held; the offset is where the output current crosses zero
dc vout 0.28 0.48 0.1m
let current = i(vhold)
meas dc balance when current = 0
let offset_mv = 1000 * (balance - 0.38)
echo "offset_mv = $&offset_mv"
.endc
.end
