feedback block bench
vdd avdd 0 {vdd}
xdut avdd 0 in out vbl hold ibtail feedback
itail ibtail 0 100n
rtail ibtail 0 10g
vvbl vblsource 0 0.38
rvbl vblsource vbl 1k
vout out 0 0.38

* IN held at the input device's gate level: 0.276 V at tt, 0.36 V at ss_cold, 0.294 V at
* ss_hot and 0.19 V at ff_hot, told apart by the supply and the temperature
bin insource 0 v = {vdd} < 1.14 ? (temper < 25 ? 0.36 : 0.294) : ({vdd} > 1.26 ? 0.19 : 0.276)
vin insource in 0

* HOLD set so that 5 nA, the strip leakage, flows into IN with OUT at VBL; the pair's
* conductance is read at VBL
vhold hold 0 0.3

.control
dc vhold 0.05 0.6 1m
meas dc hold_v when i(vin) = 5n
alter vhold dc = hold_v
dc vout 0.08 0.48 1m
meas dc in_balance find i(vin) at = 0.38
meas dc in_low find i(vin) at = 0.18
meas dc supply find i(vdd) at = 0.38
let discharge_na = 1e9 * (in_low - in_balance)
let tail_na = -1e9 * supply - 100
let conductance = deriv(i(vin))
meas dc conductance_s find conductance at = 0.38
let conductance_us = -1e6 * conductance_s
let in_v = v(in)[0]
print in_v discharge_na tail_na conductance_us
.endc
.end
