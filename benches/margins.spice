Bagot saturation margins of the signal path after settling, read on the schematic
.include spice/channel.spice
.include spice/fixture.spice

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

* a second channel whose threshold sits 10 mV above its baseline, so that the discriminator
* rests fired, past its hysteresis but near balance, where its pair and tail must be saturated;
* resting unfired, the hysteresis current holds the reference device in triode by design
xnear avdd 0 innear vblnear vthrnear irefnear hitnear channel
xstripnear innear 0 strip
xreferencesnear vblnear vthrnear irefnear 0 references baseline={baseline_nominal} threshold={baseline_nominal + 0.01}

.control
save v(xchannel.out) v(vbl) v(hitnear)
tran 20n 150u

* Vds - Vdsat at the end of the run; the vector is filled element by element, since
* compose reads "0.65 -0.22" as one difference and drops the negative value
let margins = vector(12)
let margins[0] = @n.xchannel.xcore.xpreamp.xm1.nsg13_lv_nmos[vds] - @n.xchannel.xcore.xpreamp.xm1.nsg13_lv_nmos[vdss]
let margins[1] = @n.xchannel.xcore.xpreamp.xm2.nsg13_lv_nmos[vds] - @n.xchannel.xcore.xpreamp.xm2.nsg13_lv_nmos[vdss]
let margins[2] = @n.xchannel.xcore.xpreamp.xm3.nsg13_lv_pmos[vds] - @n.xchannel.xcore.xpreamp.xm3.nsg13_lv_pmos[vdss]
let margins[3] = @n.xchannel.xcore.xpreamp.xm4.nsg13_lv_pmos[vds] - @n.xchannel.xcore.xpreamp.xm4.nsg13_lv_pmos[vdss]
let margins[4] = @n.xchannel.xcore.xpreamp.xm6.nsg13_lv_pmos[vds] - @n.xchannel.xcore.xpreamp.xm6.nsg13_lv_pmos[vdss]
let margins[5] = @n.xchannel.xcore.xpreamp.xm7.nsg13_lv_nmos[vds] - @n.xchannel.xcore.xpreamp.xm7.nsg13_lv_nmos[vdss]
let margins[6] = @n.xchannel.xcore.xfeedback.xm1a.nsg13_lv_pmos[vds] - @n.xchannel.xcore.xfeedback.xm1a.nsg13_lv_pmos[vdss]
let margins[7] = @n.xchannel.xcore.xfeedback.xm3.nsg13_lv_pmos[vds] - @n.xchannel.xcore.xfeedback.xm3.nsg13_lv_pmos[vdss]
let margins[8] = @n.xchannel.xcore.xfeedback.xm7.nsg13_lv_nmos[vds] - @n.xchannel.xcore.xfeedback.xm7.nsg13_lv_nmos[vdss]
let margins[9] = @n.xnear.xcore.xdisc.xm1.nsg13_lv_pmos[vds] - @n.xnear.xcore.xdisc.xm1.nsg13_lv_pmos[vdss]
let margins[10] = @n.xnear.xcore.xdisc.xm2.nsg13_lv_pmos[vds] - @n.xnear.xcore.xdisc.xm2.nsg13_lv_pmos[vdss]
let margins[11] = @n.xnear.xcore.xdisc.xm15.nsg13_lv_pmos[vds] - @n.xnear.xcore.xdisc.xm15.nsg13_lv_pmos[vdss]

let k = 0
foreach device input input_cascode folding_source folding_cascode folded_cascode output_sink pair tail sink discriminator_input discriminator_reference discriminator_tail
  let margin_mv = 1000 * margins[k]
  echo "margin_$device = $&margin_mv"
  let k = k + 1
end
let least = vecmin(margins)
let least_margin_mv = 1000 * least
echo "least_margin_mv = $&least_margin_mv"
let k = 0
foreach device input input_cascode folding_source folding_cascode folded_cascode output_sink pair tail sink discriminator_input discriminator_reference discriminator_tail
  if margins[k] eq least
    echo "least margin at $device"
  end
  let k = k + 1
end
meas tran baseline_error_v find v(xchannel.out) at=150u
meas tran vbl_end find v(vbl) at=150u
let baseline_error_mv = 1000 * (baseline_error_v - vbl_end)
echo "baseline_error_mv = $&baseline_error_mv"
meas tran hit_near find v(hitnear) at=150u
echo "hit_near_v = $&hit_near"
.endc
.end
