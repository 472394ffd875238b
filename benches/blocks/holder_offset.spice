holder offset
vdd avdd 0 {vdd}
xholder avdd 0 out vbl hold ibhold ibrepl por holder
ihold ibhold 0 100n
rhold ibhold 0 10g
irepl 0 ibrepl 1.1u
rrepl ibrepl avdd 10g
vvbl vblsource 0 0.38
rvbl vblsource vbl 1k
vpor por 0 0
vout out 0 0.38
vhold hold 0 0.25

.control
* OUT swept against VBL with HOLD held; the offset is the balance point
dc vout 0.28 0.48 0.1m
let current = i(vhold)
let conductance = -deriv(current)
meas dc balance when current = 0
meas dc gm_s find conductance at = 0.38
let offset_mv = 1000 * (balance - 0.38)
let gm_ns = 1e9 * gm_s
echo "offset_mv = $&offset_mv"
echo "gm_ns = $&gm_ns"
.endc
.end
