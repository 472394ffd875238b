disc block bench
vdd supply 0 {vdd}
vripple avdd supply 0
xdisc avdd 0 out vthr hit ib disc
ibias ib 0 10u
cbias ib 0 10f
vref ref 0 0.325
rthr ref vthr 1k
vout source 0 0.38
rout source out 2meg
cout out 0 0.1p
rcopy source copy 2meg
ccopy copy 0 0.1p
chit hit 0 10f
.control
save v(avdd) v(out) v(copy) v(hit) v(ref) i(vdd) i(vout)
op
let level = v(ref)
set vt = "$&level"

* slow ramps both ways at 2 mV/us, the preamp's return slope
let v0 = $vt + 0.055
let v1 = $vt + 0.015
let v2 = $vt - 0.02
let v3 = $vt + 0.02
alter @vout[pwl] = [ 0 $&v0 1u $&v1 2u $&v1 19.5u $&v2 39.5u $&v3 ]
tran 2n 40u
let half = 0.5*mean(v(avdd))
meas tran supply_a avg i(vdd) from=1.5u to=2u
meas tran threshold_fall find v(out) when v(hit)=$&half rise=1
meas tran threshold_rise find v(out) when v(hit)=$&half fall=1
meas tran t_fall when v(hit)=$&half rise=1
meas tran t_rise when v(hit)=$&half fall=1
let hysteresis_mv = 1000*(threshold_rise - threshold_fall)
let offset_mv = 1000*(0.5*(threshold_rise + threshold_fall) - $vt)
let supply_ua = -1e6*supply_a

* kickback: out against a copy of its source network without the disc
let deviation = 1000*(v(out) - v(copy))
let w0 = t_fall - 100n
let w1 = t_fall + 30n
let w2 = t_fall + 50n
meas tran dev_before_fall find deviation at=$&w0
meas tran dev_after_fall find deviation at=$&w1
meas tran peak_up_fall max deviation from=$&w0 to=$&w2
meas tran peak_down_fall min deviation from=$&w0 to=$&w2
let w0 = t_rise - 100n
let w1 = t_rise + 30n
let w2 = t_rise + 50n
meas tran dev_before_rise find deviation at=$&w0
meas tran dev_after_rise find deviation at=$&w1
meas tran peak_up_rise max deviation from=$&w0 to=$&w2
meas tran peak_down_rise min deviation from=$&w0 to=$&w2
let kick_hit_rise_mv = dev_after_fall - dev_before_fall
let kick_hit_fall_mv = dev_after_rise - dev_before_rise
let peaks = vector(4)
let peaks[0] = peak_up_fall - dev_before_fall
let peaks[1] = dev_before_fall - peak_down_fall
let peaks[2] = peak_up_rise - dev_before_rise
let peaks[3] = dev_before_rise - peak_down_rise
let kick_peak_mv = vecmax(peaks)
set vfall = "$&threshold_fall"
set vrise = "$&threshold_rise"
set hysteresis = "$&hysteresis_mv"
set offset = "$&offset_mv"
set supply = "$&supply_ua"
set kick_rise = "$&kick_hit_rise_mv"
set kick_fall = "$&kick_hit_fall_mv"
set kick_peak = "$&kick_peak_mv"

* delay: 1 ns edges through 10 kOhm, from 50 mV above the falling threshold
alter rout 10k
let v0 = $vfall + 0.05
let v1 = $vfall - 0.01
alter @vout[pwl] = [ 0 $&v0 100n $&v0 101n $&v1 400n $&v1 401n $&v0 ]
tran 0.05n 600n
let half = 0.5*mean(v(avdd))
meas tran t_cross_10 when v(out)=$vfall fall=1
meas tran t_hit_10 when v(hit)=$&half rise=1
let delay_10mv_ns = 1e9*(t_hit_10 - t_cross_10)
set delay_10 = "$&delay_10mv_ns"
let v0 = $vfall + 0.05
let v1 = $vfall - 0.1
alter @vout[pwl] = [ 0 $&v0 100n $&v0 101n $&v1 400n $&v1 401n $&v0 ]
tran 0.05n 600n
let half = 0.5*mean(v(avdd))
meas tran t_cross_100 when v(out)=$vfall fall=1
meas tran t_hit_100 when v(hit)=$&half rise=1
let delay_100mv_ns = 1e9*(t_hit_100 - t_cross_100)
set delay_100 = "$&delay_100mv_ns"

* input capacitance at 1 MHz, at the baseline and 20 mV into a hit
alter rout 1
alter rcopy 1e12
alter cout 1e-18
alter @vout[acmag] = 1
let v0 = $vt + 0.055
alter vout dc = $&v0
ac lin 1 1meg 1meg
let cin_ff = -1e15*imag(i(vout))/(2*pi*1e6)
set cin = "$&cin_ff"
let v0 = $vfall - 0.02
alter vout dc = $&v0
ac lin 1 1meg 1meg
let cin_ff = -1e15*imag(i(vout))/(2*pi*1e6)
set cin_hit = "$&cin_ff"

* ripple: 20 mV steps on avdd every 25 ns, out 3 mV beyond each threshold
alter rout 2meg
alter rcopy 2meg
alter cout 0.1p
alter @vout[acmag] = 0
alter @vripple[pulse] = [ 0 0.02 50n 0.5n 0.5n 12n 25n ]
let v0 = $vfall - 0.003
alter @vout[pwl] = [ 0 $&v0 1 $&v0 ]
tran 0.1n 600n
let half = 0.5*mean(v(avdd))
let state = v(hit) gt half
let last = length(state) - 1
let before = last - 1
let change = abs(state[1,$&last] - state[0,$&before])
let toggles = mean(change)*length(change) + (state[0] eq 0)
set toggles_below = "$&toggles"
let v0 = $vrise + 0.003
alter @vout[pwl] = [ 0 $&v0 1 $&v0 ]
tran 0.1n 600n
let half = 0.5*mean(v(avdd))
let state = v(hit) gt half
let last = length(state) - 1
let before = last - 1
let change = abs(state[1,$&last] - state[0,$&before])
let toggles = mean(change)*length(change) + (state[0] eq 1) + $toggles_below
set toggles = "$&toggles"

echo "threshold_fall_v = $vfall"
echo "threshold_rise_v = $vrise"
echo "hysteresis_mv = $hysteresis"
echo "offset_mv = $offset"
echo "delay_10mv_ns = $delay_10"
echo "delay_100mv_ns = $delay_100"
echo "supply_ua = $supply"
echo "cin_ff = $cin"
echo "cin_hit_ff = $cin_hit"
echo "kick_hit_rise_mv = $kick_rise"
echo "kick_hit_fall_mv = $kick_fall"
echo "kick_peak_mv = $kick_peak"
echo "ripple_toggles = $toggles"
.endc
.end
