holder bench
* the supply ramps in the transient only; release rises with it
vdd avdd 0 dc {vdd} pwl(0 0 1u {vdd})

* channel loop
xholder avdd 0 out vbl hold ibhold ibrepl holder
ihold ibhold 0 100n
rhold ibhold 0 10g
irepl 0 ibrepl 1.1u
rrepl ibrepl avdd 10g
vvbl vblsource 0 0.38
rvbl vblsource vbl 1k
.ic v(hold)=0

* sink at IN, loop broken here for ac; its drain is the preamplifier input, held by a copy of
* the input device at its 240 uA, so that it follows process and temperature, not the supply
vloop sinkgate hold dc 0 ac 1
vin sinkdrain inlevel 0
iinput 0 inlevel 240u
xinput inlevel inlevel 0 0 sg13_lv_nmos w=300u l=0.35u ng=30
xsink sinkdrain sinkgate 0 0 sg13_lv_nmos w=0.5u l=4u ng=1

* preamplifier and pair: 1 / 0.74 uS, pole of Cf, 5 nA leakage, clipping at the rails
bpair 0 feedback i = -i(vin) - 50n - 5n
rpair feedback 0 1.3514meg
cpair feedback 0 27f
vheld held 0 dc 0 pwl(0 0 8m 0 8.0001m 1)
bpreamp outdrive 0 v = max(0.02, min(1.0, v(vblsource) + (1 - v(held)) * v(feedback) - 0.1 * v(held)))
rpreamp outdrive out 10k
cout out 0 100f

* open-loop copy for gm, drive, offset and input capacitance
xopen avdd 0 openout openvbl openhold openib openrepl holder
iopen openib 0 100n
ropen openib 0 10g
iopenrepl 0 openrepl 1.1u
ropenrepl openrepl avdd 10g
vopenvbl openvblsource 0 0.38
ropenvbl openvblsource openvbl 1k
vopenout openout 0 dc 0.38 ac 1
vopenhold openhold 0 0.25

.control
op
let tail_na = 1e9 * (@n.xholder.xmp1.nsg13_lv_pmos[ids] + @n.xholder.xmp2.nsg13_lv_pmos[ids])
echo "tail_na = $&tail_na"
let switch_leak_pa = 1e12 * abs(@n.xholder.xms.nsg13_lv_nmos[ids])
echo "switch_leak_pa = $&switch_leak_pa"

ac dec 50 1 1meg
let loop = -v(hold) / v(sinkgate)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db = 0
meas ac phase_ugf find loop_phase at = ugf_hz
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
let cin = -imag(i(vopenout)) / (2 * pi * frequency)
meas ac cin_f find cin at = 10k
let cin_ff = 1e15 * cin_f
echo "cin_ff = $&cin_ff"
meas ac cin_fast find cin at = 1meg
let cin_1mhz_ff = 1e15 * cin_fast
echo "cin_1mhz_ff = $&cin_1mhz_ff"

* OUT swept with HOLD held at 0.25, 0.1 and 0.45 V
dc vopenout 0.0 0.6 1m
let iota = i(vopenhold)
let gota = -deriv(iota)
meas dc gm_s find gota at = 0.38
meas dc drive_a find iota at = 0.23
meas dc balance when iota = 0
let gm_ns = 1e9 * gm_s
let drive_na = 1e9 * drive_a
let offset_mv = 1000 * (balance - 0.38)
echo "gm_ns = $&gm_ns"
echo "drive_na = $&drive_na"
echo "offset_mv = $&offset_mv"
let balance = 0
alter vopenhold dc = 0.1
dc vopenout 0.0 0.6 1m
let iota = i(vopenhold)
meas dc balance when iota = 0
let offset_hold_low_mv = 1000 * (balance - 0.38)
echo "offset_hold_low_mv = $&offset_hold_low_mv"
let balance = 0
alter vopenhold dc = 0.45
dc vopenout 0.0 0.6 1m
let iota = i(vopenhold)
meas dc balance when iota = 0
let offset_hold_high_mv = 1000 * (balance - 0.38)
echo "offset_hold_high_mv = $&offset_hold_high_mv"

* drive for OUT from 0 V to VBL with HOLD high; sag is how far it falls below its peak as OUT
* falls to 0 V
dc vopenout 0.0 0.38 1m
let iota = i(vopenhold)
let drive_zero_na = 1e9 * iota[0]
let drive_sag_pct = 100 * (vecmax(iota) - iota[0]) / vecmax(iota)
echo "drive_zero_na = $&drive_zero_na"
echo "drive_sag_pct = $&drive_sag_pct"

* preset from power-up; the holder keeps it until its release node has run down, then holds
* alone; OUT held 100 mV below VBL from 8 ms
save v(hold) v(out) v(vbl) v(ibrepl) v(xholder.release) v(inlevel)
tran 0.5u 8.1m
meas tran preset_v find v(hold) at = 4.95u
let preset_reached = preset_v - 1m
meas tran preset_s when v(hold) = preset_reached rise = 1
let preset_us = 1e6 * preset_s
echo "preset_us = $&preset_us"
meas tran in_level find v(inlevel) at = 55u
meas tran out_ready find v(out) at = 55u
meas tran vbl_ready find v(vbl) at = 55u
let ready_error_mv = 1000 * (out_ready - vbl_ready)
echo "ready_error_mv = $&ready_error_mv"
* released once the switch's gate is less than 0.3 V above the replica
let release_margin = v(xholder.release) - v(ibrepl) - 0.3
meas tran release_s when release_margin = 0 fall = 1
let release_ms = 1000 * release_s
echo "release_ms = $&release_ms"
let before_release_s = release_s - 50u
let after_release_s = release_s + 50u
meas tran before_release find v(hold) at = before_release_s
meas tran after_release find v(hold) at = after_release_s
let release_step_mv = 1000 * (after_release - before_release)
echo "release_step_mv = $&release_step_mv"
meas tran settled_v find v(hold) at = 8m
meas tran out_settled find v(out) at = 8m
meas tran vbl_settled find v(vbl) at = 8m
let baseline_error_mv = 1000 * (out_settled - vbl_settled)
let preset_error_mv = 1000 * (preset_v - settled_v)
echo "baseline_error_mv = $&baseline_error_mv"
echo "preset_error_mv = $&preset_error_mv"
meas tran slew_start find v(hold) at = 8.01m
meas tran slew_end find v(hold) at = 8.09m
let slew_mv_us = (slew_end - slew_start) * 1000 / 80
echo "slew_mv_us = $&slew_mv_us"
.endc
.end
