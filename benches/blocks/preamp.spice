preamp bench
vdd avdd 0 {vdd}
xpreamp avdd 0 in out out vbl ibfold ibcasc ibsink ibvcas preamp

* bias currents as the bias network gives them
ifold ibfold 0 60u
icasc ibcasc 0 10u
isink 0 ibsink 10u
ivcas 0 ibvcas 4u

vvbl vblsource 0 0.38
rvbl vblsource vbl 1k

* strip with its leakage and a 1 fC pulse of 10 ns with 1 ns edges
cstrip in 0 10p
ileak 0 in 5n
icharge 0 in dc 0 pulse(0 100n 2u 1n 1n 9n 1)

* bench stand-in for the Krummenacher pair and the holder: 50 nA of discharge at 0.74 uS, plus
* exactly the leakage, so OUT rests at VBL
bpair in 0 i = 5n + 50n * tanh((v(vbl) - v(out)) / 68m)

* discriminator, pair and holder inputs
cload out 0 100f

* IN has no DC path of its own, so the operating point starts near the loop's rest
.nodeset v(in)=0.3 v(out)=0.38

.control
save v(in) v(out) v(vbl) v(xpreamp.fold) v(xpreamp.fold_source)
op
let in_mv = 1000 * v(in)
let fold_mv = 1000 * v(xpreamp.fold)
let fold_source_mv = 1000 * v(xpreamp.fold_source)
let baseline_mv = 1000 * (v(out) - v(vbl))
echo "in_mv = $&in_mv"
echo "fold_mv = $&fold_mv"
echo "fold_source_mv = $&fold_source_mv"
echo "baseline_mv = $&baseline_mv"

tran 1n 3u
meas tran before find v(out) at = 1.99u
meas tran reference find v(vbl) at = 1.99u
meas tran lowest min v(out) from = 2u to = 3u
meas tran lowest_at min_at v(out) from = 2u to = 3u
let gain_mv_fc = 1000 * (before - lowest)
let peak_ns = 1e9 * (lowest_at - 2u)
let rest_mv = 1000 * (before - reference)
* no figure unless OUT rests at VBL, as a failed operating point leaves it elsewhere
if abs(rest_mv) < 5
  echo "gain_mv_fc = $&gain_mv_fc"
  echo "peak_ns = $&peak_ns"
else
  echo "OUT is $&rest_mv mV off VBL before the pulse: no figures"
end
.endc
.end
