* strip: 10 pF to AVSS, 5 nA of leakage into IN, and a 10 ns charge pulse with 1 ns edges
.subckt strip IN AVSS charge=0 start=1u
cstrip IN AVSS 10p
ileak AVSS IN dc 5n
icharge AVSS IN dc 0 pulse(0 {charge/10n} {start} 1n 1n 9n 1)
.ends strip

* bench references: VBL and VTHR through 1 kOhm, IREF 10 uA with 10 MOhm beside it; a bench
* that sets initial to 0 brings IREF in late, ramped over 1 us from arrival
.subckt references VBL VTHR IREF AVSS baseline=0.38 threshold=0.325 initial=10u arrival=1n
vbaseline source_vbl AVSS {baseline}
rbaseline source_vbl VBL 1k
vthreshold source_vthr AVSS {threshold}
rthreshold source_vthr VTHR 1k
ireference AVSS IREF pwl(0 {initial} {arrival} {initial} {arrival + 1u} 10u)
rreference IREF AVSS 10meg
.ends references
