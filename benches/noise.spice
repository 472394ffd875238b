Bagot equivalent noise charge, a .noise estimate at OUT with the gain from a 1 fC transient
.include spice/channel.spice
.include spice/fixture.spice

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip charge=1f start=1u
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

* noise reference at IN; the leakage shot noise is added through its transfer below
inoise 0 in dc 0 ac 1

.control
noise v(xchannel.out) inoise dec 40 100 1g 1
setplot noise1
let transfer = (onoise_spectrum/inoise_spectrum)^2
let leakage_integral = integ(2*1.602e-19*5e-9*transfer)
let leakage_v = sqrt(leakage_integral[length(leakage_integral) - 1])
setplot noise2
let series_v = onoise_total
print all > noise_totals.txt

save v(xchannel.out)
tran 0.2n 1.6u
meas tran baseline find v(xchannel.out) at=0.99u
meas tran bottom min v(xchannel.out) from=1u to=1.6u
let gain_mv_per_fc = 1000*(baseline - bottom)
let enc_e = sqrt(noise2.series_v^2 + noise1.leakage_v^2)/(gain_mv_per_fc*1e-3/6241.5)
let leakage_enc_e = noise1.leakage_v/(gain_mv_per_fc*1e-3/6241.5)
print gain_mv_per_fc enc_e leakage_enc_e
echo "gain_mv_per_fc $&gain_mv_per_fc" > enc_inputs.txt
echo "leakage_enc_e $&leakage_enc_e" >> enc_inputs.txt
.endc
.end
