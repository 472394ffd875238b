bias block bench

* main: avdd ramp with the reference, loads as in the blocks
vdd avdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 1u 10u)
rref iref 0 10meg
xb avdd 0 iref fold casc sink vcas tail hold repl disc bias
xlcasc casc casc avdd avdd sg13_lv_pmos w=16u l=2u ng=1
vlfold lfold fold 0
xlfold lfold lfold avdd avdd sg13_lv_pmos w=96u l=2u ng=6
vldisc ldisc disc 0
xldisc ldisc ldisc avdd avdd sg13_lv_pmos w=8u l=1u ng=2
vltail ltail tail 0
xltail ltail ltail avdd avdd sg13_lv_pmos w=2u l=4u ng=1
vlhold lhold hold 0
xlhold lhold lhold avdd avdd sg13_lv_pmos w=2u l=4u ng=1
vlsink sink lsink 0
xlsink lsink lsink 0 0 sg13_lv_nmos w=4u l=2u ng=2
vlvcas vcas lvcas 0
xlvcas lvcas lvcas 0 0 sg13_lv_nmos w=1u l=2u ng=1
vlrepl repl lrepl 0
xlrepl lrepl lrepl 0 0 sg13_lv_nmos w=10u l=4u ng=20

* ripple on avdd: 20 mV steps 250 ns apart while the bias settles, then 40 MHz for 1 us
vddr avddr0 0 pwl(0 0 1u {vdd})
vrip1 avddr1 avddr0 pulse(0 20m 2u 1n 1n 249n 500n 76)
vrip2 avddr avddr1 pulse(0 20m 60u 1n 1n 11.5n 25n 40)
irefr 0 irefr pwl(0 0 1u 10u)
rrefr irefr 0 10meg
xbr avddr 0 irefr foldr cascr sinkr vcasr tailr holdr replr discr bias
xlcascr cascr cascr avddr avddr sg13_lv_pmos w=16u l=2u ng=1
vrfold lfoldr foldr 0
xlfoldr lfoldr lfoldr avddr avddr sg13_lv_pmos w=96u l=2u ng=6
vrdisc ldiscr discr 0
xldiscr ldiscr ldiscr avddr avddr sg13_lv_pmos w=8u l=1u ng=2
vrtail ltailr tailr 0
xltailr ltailr ltailr avddr avddr sg13_lv_pmos w=2u l=4u ng=1
vrhold lholdr holdr 0
xlholdr lholdr lholdr avddr avddr sg13_lv_pmos w=2u l=4u ng=1
vrsink sinkr lsinkr 0
xlsinkr lsinkr lsinkr 0 0 sg13_lv_nmos w=4u l=2u ng=2
vrvcas vcasr lvcasr 0
xlvcasr lvcasr lvcasr 0 0 sg13_lv_nmos w=1u l=2u ng=1
vrrepl replr lreplr 0
xlreplr lreplr lreplr 0 0 sg13_lv_nmos w=10u l=4u ng=20

* output nodes held by sources, each moved by 0.2 V at 40 us
vdds avdds 0 {vdd}
irefs 0 irefs 10u
rrefs irefs 0 10meg
xbs avdds 0 irefs folds cascs sinks vcass tails holds repls discs bias
xlcascs cascs cascs avdds avdds sg13_lv_pmos w=16u l=2u ng=1
vsfold avdds folds pwl(0 0.4 40u 0.4 45u 0.6)
vsdisc avdds discs pwl(0 0.4 40u 0.4 45u 0.6)
vstail avdds tails pwl(0 0.4 40u 0.4 45u 0.6)
vshold avdds holds pwl(0 0.4 40u 0.4 45u 0.6)
vssink sinks 0 pwl(0 0.25 40u 0.25 45u 0.45)
vsvcas vcass 0 pwl(0 0.25 40u 0.25 45u 0.45)
vsrepl repls 0 pwl(0 0.15 40u 0.15 45u 0.35)

.control
save v(avdd) v(avddr) v(avddr1) i(vdd)
save i(vlfold) i(vlsink) i(vldisc) i(vlvcas) i(vltail) i(vlhold) i(vlrepl)
save i(vrfold) i(vrsink) i(vrdisc) i(vrvcas) i(vrtail) i(vrhold) i(vrrepl)
save i(vsfold) i(vssink) i(vsdisc) i(vsvcas) i(vstail) i(vshold) i(vsrepl)
tran 50n 190u
meas tran vdd find v(avdd) at=100u
meas tran t95 when v(avdd)=0.95*vdd rise=1

* final currents, 150 to 190 us
meas tran f0 avg i(vlfold) from=150u to=190u
meas tran f2 avg i(vlsink) from=150u to=190u
meas tran f3 avg i(vldisc) from=150u to=190u
meas tran f4 avg i(vlvcas) from=150u to=190u
meas tran f5 avg i(vltail) from=150u to=190u
meas tran f6 avg i(vlhold) from=150u to=190u
meas tran f7 avg i(vlrepl) from=150u to=190u
meas tran iavdd avg i(vdd) from=150u to=190u
let ib_fold_ua = f0*1e6
let ib_sink_ua = f2*1e6
let ib_disc_ua = f3*1e6
let ib_vcas_ua = f4*1e6
let ib_tail_na = f5*1e9
let ib_hold_na = f6*1e9
let ib_repl_ua = f7*1e6
let ib_fold_err_pct = (f0/60u-1)*100
let ib_sink_err_pct = (f2/10u-1)*100
let ib_disc_err_pct = (f3/10u-1)*100
let ib_vcas_err_pct = (f4/5u-1)*100
let ib_tail_err_pct = (f5/100n-1)*100
let ib_hold_err_pct = (f6/100n-1)*100
let ib_repl_err_pct = (f7/1.1u-1)*100
let repl_over_tail = f7/f5
let avdd_ua = -iavdd*1e6
print ib_fold_ua ib_sink_ua ib_disc_ua ib_vcas_ua ib_tail_na ib_hold_na ib_repl_ua
print ib_fold_err_pct ib_sink_err_pct ib_disc_err_pct ib_vcas_err_pct ib_tail_err_pct ib_hold_err_pct ib_repl_err_pct
print repl_over_tail avdd_ua

* settling: last time any output is 2% off its final value
let e0 = abs(i(vlfold)/f0-1)
let e2 = abs(i(vlsink)/f2-1)
let e3 = abs(i(vldisc)/f3-1)
let e4 = abs(i(vlvcas)/f4-1)
let e5 = abs(i(vltail)/f5-1)
let e6 = abs(i(vlhold)/f6-1)
let e7 = abs(i(vlrepl)/f7-1)
let settle = 0
foreach k 0 2 3 4 5 6 7
  meas tran s$k when e$k=0.02 cross=last from=0 to=150u
  let sk = s$k
  if sk > settle
    let settle = sk
  end
end
let settle_us = (settle-t95)*1e6

print settle_us

* output current change for 0.2 V at the output node
meas tran b0 avg i(vsfold) from=35u to=40u
meas tran b2 avg i(vssink) from=35u to=40u
meas tran b3 avg i(vsdisc) from=35u to=40u
meas tran b4 avg i(vsvcas) from=35u to=40u
meas tran b5 avg i(vstail) from=35u to=40u
meas tran b6 avg i(vshold) from=35u to=40u
meas tran b7 avg i(vsrepl) from=35u to=40u
meas tran a0 avg i(vsfold) from=55u to=60u
meas tran a2 avg i(vssink) from=55u to=60u
meas tran a3 avg i(vsdisc) from=55u to=60u
meas tran a4 avg i(vsvcas) from=55u to=60u
meas tran a5 avg i(vstail) from=55u to=60u
meas tran a6 avg i(vshold) from=55u to=60u
meas tran a7 avg i(vsrepl) from=55u to=60u
let ib_fold_dv_pct = (a0/b0-1)*100
let ib_sink_dv_pct = (a2/b2-1)*100
let ib_disc_dv_pct = (a3/b3-1)*100
let ib_vcas_dv_pct = (a4/b4-1)*100
let ib_tail_dv_pct = (a5/b5-1)*100
let ib_hold_dv_pct = (a6/b6-1)*100
let ib_repl_dv_pct = (a7/b7-1)*100
print ib_fold_dv_pct ib_sink_dv_pct ib_disc_dv_pct ib_vcas_dv_pct ib_tail_dv_pct ib_hold_dv_pct ib_repl_dv_pct

* charge per 20 mV ripple step at 40 MHz, from the current weighted by the ripple phase
let w = (v(avddr)-v(avddr1)-10m)/10m
foreach n fold sink disc vcas tail hold repl
  let p = i(vr$n)*w
  meas tran q$n avg p from=60.5u to=61u
end
let ripple_fold_fc = abs(qfold)*12.5n*1e15
let ripple_sink_fc = abs(qsink)*12.5n*1e15
let ripple_disc_fc = abs(qdisc)*12.5n*1e15
let ripple_vcas_fc = abs(qvcas)*12.5n*1e15
let ripple_tail_fc = abs(qtail)*12.5n*1e15
let ripple_hold_fc = abs(qhold)*12.5n*1e15
let ripple_repl_fc = abs(qrepl)*12.5n*1e15
print ripple_fold_fc ripple_sink_fc ripple_disc_fc ripple_vcas_fc ripple_tail_fc ripple_hold_fc ripple_repl_fc
.endc
.end
