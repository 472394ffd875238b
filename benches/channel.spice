Bagot channel with the ToT counter, 100 fC
.include spice/channel.spice
.include spice/fixture.spice

vdd avdd 0 {vdd}
xchannel avdd 0 in vbl vthr iref hit channel
xstrip in 0 strip charge=100f start=2u
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

* counter through d_cosim; the port lists run from the top bit down
vclock clock 0 pulse(0 {dvdd} 0 0.5n 0.5n 12n 25n)
vreset reset 0 pwl(0 0 1u 0 1.0005u {dvdd})
aload [clock reset hit] [clock_d reset_d hit_d] logic_in
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
acounter [hit_d reset_d clock_d] [valid_d overflow_d c7 c6 c5 c4 c3 c2 c1 c0] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tot_counter"]
aread [c0 c1 c2 c3 c4 c5 c6 c7 overflow_d valid_d] [b0 b1 b2 b3 b4 b5 b6 b7 overflow valid] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n

.control
save v(xchannel.out) v(vbl) v(hit) v(avdd) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(overflow) v(valid)
tran 1n 6u
meas tran out_before avg v(xchannel.out) from=1.5u to=1.975u
meas tran baseline_before find v(vbl) at=1.99u
meas tran hit_before max v(hit) from=1.5u to=1.99u
meas tran hit_rise when v(hit)=0.6 rise=1
meas tran hit_fall when v(hit)=0.6 fall=1
meas tran word_time when v(valid)=0.5 rise=1
let code = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7)
meas tran code_read find code at=5.9u
meas tran overflow_read find v(overflow) at=5.9u
let settled = abs(out_before - baseline_before) lt 5e-3 and hit_before lt 0.1*v(avdd)[0]
if settled
  let tot = (hit_fall - hit_rise)
  let tot_ns = tot*1e9
  let code_100fc = code_read
  let code_error = abs(code_read - tot/25n)
  print tot_ns code_100fc code_error overflow_read
else
  echo "baseline not reached before the pulse: OUT - VBL and HIT are"
  print out_before-baseline_before hit_before
end
.endc
.end
