Bagot channel power after settling, with the saturation margins of the signal path
.include spice/channel.spice
.include spice/fixture.spice

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

.control
save v(avdd) v(iref) vdd#branch
tran 10n 20u
meas tran supply_current avg vdd#branch from=15u to=20u
meas tran reference_volts avg v(iref) from=15u to=20u
let reference_current = 10e-6 - reference_volts/10e6
let power_uw = 1e6*(-supply_current*v(avdd)[0] + reference_current*reference_volts)
print power_uw

* saturation margins, Vds - Vdsat, at the end of the run
let margin_input = @n.xchannel.xcore.xpreamp.xm1.nsg13_lv_nmos[vds] - @n.xchannel.xcore.xpreamp.xm1.nsg13_lv_nmos[vdss]
let margin_input_cascode = @n.xchannel.xcore.xpreamp.xm2.nsg13_lv_nmos[vds] - @n.xchannel.xcore.xpreamp.xm2.nsg13_lv_nmos[vdss]
let margin_folding_source = @n.xchannel.xcore.xpreamp.xm3.nsg13_lv_pmos[vds] - @n.xchannel.xcore.xpreamp.xm3.nsg13_lv_pmos[vdss]
let margin_folding_cascode = @n.xchannel.xcore.xpreamp.xm4.nsg13_lv_pmos[vds] - @n.xchannel.xcore.xpreamp.xm4.nsg13_lv_pmos[vdss]
let margin_folded_cascode = @n.xchannel.xcore.xpreamp.xm6.nsg13_lv_pmos[vds] - @n.xchannel.xcore.xpreamp.xm6.nsg13_lv_pmos[vdss]
let margin_output_sink = @n.xchannel.xcore.xpreamp.xm7.nsg13_lv_nmos[vds] - @n.xchannel.xcore.xpreamp.xm7.nsg13_lv_nmos[vdss]
let margin_pair = @n.xchannel.xcore.xfeedback.xm1.nsg13_lv_pmos[vds] - @n.xchannel.xcore.xfeedback.xm1.nsg13_lv_pmos[vdss]
let margin_tail = @n.xchannel.xcore.xfeedback.xm4.nsg13_lv_pmos[vds] - @n.xchannel.xcore.xfeedback.xm4.nsg13_lv_pmos[vdss]
let margin_sink = @n.xchannel.xcore.xfeedback.xm7.nsg13_lv_nmos[vds] - @n.xchannel.xcore.xfeedback.xm7.nsg13_lv_nmos[vdss]
print margin_input margin_input_cascode margin_folding_source margin_folding_cascode margin_folded_cascode margin_output_sink margin_pair margin_tail margin_sink
compose margins values $&margin_input $&margin_input_cascode $&margin_folding_source $&margin_folding_cascode $&margin_folded_cascode $&margin_output_sink $&margin_pair $&margin_tail $&margin_sink
let least_margin_mv = 1000*vecmin(margins)
print least_margin_mv
.endc
.end
