Bagot discriminator for the model: its levels on OUT and its delays, VTHR at the nominal 2 fC setting
.include spice/channel.spice
.include spice/fixture.spice

vdd avdd 0 {vdd}
xdisc avdd 0 out vthr hit bias disc
* the bias network's 1:1 copy of IREF
ibias bias 0 10u
cbias bias 0 10f
vreference reference 0 {threshold_nominal}
rthreshold reference vthr 1k
vout source 0 {baseline_nominal}
rout source out 10k
cout out 0 0.1p
chit hit 0 10f

.control
save v(out) v(hit) v(avdd) v(reference)
op
let setting = v(reference)
set vt = "$&setting"
* levels: OUT down and up at 2 mV/us, the slow end of a return
let v0 = $vt + 0.04
let v1 = $vt + 0.015
let v2 = $vt - 0.02
let v3 = $vt + 0.02
alter @vout[pwl] = [ 0 $&v0 1u $&v1 2u $&v1 19.5u $&v2 39.5u $&v3 ]
tran 2n 40u
let half = 0.5*mean(v(avdd))
meas tran level_on find v(out) when v(hit)=$&half rise=1
meas tran level_off find v(out) when v(hit)=$&half fall=1
set on = "$&level_on"
set off = "$&level_off"

* rising HIT: OUT falls 100 mV past the level in 1 ns
let v0 = $on + 0.05
let v1 = $on - 0.1
alter rout 1k
alter @vout[pwl] = [ 0 $&v0 100n $&v0 101n $&v1 400n $&v1 ]
tran 0.05n 400n
let half = 0.5*mean(v(avdd))
meas tran cross_on when v(out)=$on fall=1
meas tran hit_on when v(hit)=$&half rise=1
let delay_on_ns = 1e9*(hit_on - cross_on)
set delay_on = "$&delay_on_ns"

* falling HIT: OUT returns through the level at the discharge's slope, 2 mV/ns
let v0 = $off - 0.1
let v1 = $off + 0.05
alter @vout[pwl] = [ 0 $&v0 100n $&v0 175n $&v1 400n $&v1 ]
tran 0.05n 400n
let half = 0.5*mean(v(avdd))
meas tran cross_off when v(out)=$off rise=1
meas tran hit_off when v(hit)=$&half fall=1
let delay_off_ns = 1e9*(hit_off - cross_off)
echo "level_on = $on"
echo "level_off = $off"
echo "delay_on_ns = $delay_on"
echo "delay_off_ns = $&delay_off_ns"
.endc
.end
