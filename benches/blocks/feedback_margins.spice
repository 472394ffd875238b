feedback saturation margins with OUT at VBL

vdd avdd 0 {vdd}
xdut avdd 0 in out vbl hold ibtail feedback
itail ibtail 0 100n
vvbl vblsource 0 0.38
rvbl vblsource vbl 1k
vout out 0 0.38

* IN held at the input device's gate level, copied from a replica at 250 uA, so that the
* crossings of process and temperature get their own level
iinput 0 inputgate 250u
xinput inputgate inputgate 0 0 sg13_lv_nmos w=300u l=0.35u ng=30
ein insource 0 inputgate 0 1
vin insource in 0

* leakage into IN; HOLD set so that the sink takes the pair's current plus the leakage
ileak 0 in 5n
vhold hold 0 0.3

.control
dc vhold 0.05 0.6 1m
meas dc hold_v when i(vin) = 0
alter vhold dc = hold_v
op
let in_v = v(in)
let common_v = v(xdut.common)
let tail_na = 1e9 * @n.xdut.xm3.nsg13_lv_pmos[ids]
let sink_na = 1e9 * @n.xdut.xm7.nsg13_lv_nmos[ids]
print in_v common_v tail_na sink_na

* Vds - Vdsat of each signal-path device, in mV
let margin = vector(6)
let margin[0] = @n.xdut.xm1a.nsg13_lv_pmos[vds] - @n.xdut.xm1a.nsg13_lv_pmos[vdss]
let margin[1] = @n.xdut.xm1b.nsg13_lv_pmos[vds] - @n.xdut.xm1b.nsg13_lv_pmos[vdss]
let margin[2] = @n.xdut.xm2a.nsg13_lv_pmos[vds] - @n.xdut.xm2a.nsg13_lv_pmos[vdss]
let margin[3] = @n.xdut.xm2b.nsg13_lv_pmos[vds] - @n.xdut.xm2b.nsg13_lv_pmos[vdss]
let margin[4] = @n.xdut.xm3.nsg13_lv_pmos[vds] - @n.xdut.xm3.nsg13_lv_pmos[vdss]
let margin[5] = @n.xdut.xm7.nsg13_lv_nmos[vds] - @n.xdut.xm7.nsg13_lv_nmos[vdss]
let margin = 1000 * margin
let margin_pair_in_mv = vecmin(margin[0,1])
let margin_pair_out_mv = vecmin(margin[2,3])
let margin_tail_mv = margin[4]
let margin_sink_mv = margin[5]
let least_margin_mv = vecmin(margin)
print margin_pair_in_mv margin_pair_out_mv margin_tail_mv margin_sink_mv least_margin_mv
.endc
.end
