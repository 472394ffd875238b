Bagot loop stability, preamplifier loop broken at OUT and holder loop at HOLD
.include spice/channel.spice
.include spice/fixture.spice

vdd avdd 0 {vdd}
xcore avdd 0 in vbl vthr iref hit out_drive out hold_drive hold channel_core
xstrip in 0 strip
xreferences vbl vthr iref 0 references baseline={baseline_nominal} threshold={threshold_nominal}

* loop probes: the series source faces the driving side, the current goes into the loaded side
vprobe_out out out_drive dc 0 ac 0
iprobe_out 0 out dc 0 ac 0
vprobe_hold hold hold_drive dc 0 ac 0
iprobe_hold 0 hold dc 0 ac 0

.control
save out out_drive hold hold_drive vprobe_out#branch vprobe_hold#branch

* preamplifier loop, voltage then current injection
alter vprobe_out ac = 1
ac dec 40 100k 1g
let voltage_ratio = -v(out_drive)/v(out)
alter vprobe_out ac = 0
alter iprobe_out ac = 1
ac dec 40 100k 1g
let current_ratio = i(vprobe_out)/(1 - i(vprobe_out))
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac preamp_crossover_hz when loop_db=0 cross=last
meas ac preamp_phase find loop_phase at=preamp_crossover_hz
let preamp_pm_deg = 180 + preamp_phase
print preamp_crossover_hz preamp_pm_deg
alter iprobe_out ac = 0

* holder loop
alter vprobe_hold ac = 1
ac dec 40 1 1meg
let voltage_ratio = -v(hold_drive)/v(hold)
alter vprobe_hold ac = 0
alter iprobe_hold ac = 1
ac dec 40 1 1meg
let current_ratio = i(vprobe_hold)/(1 - i(vprobe_hold))
let loop = (ac3.voltage_ratio*current_ratio - 1)/(ac3.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac holder_crossover_hz when loop_db=0 cross=1
meas ac holder_phase find loop_phase at=holder_crossover_hz
let holder_pm_deg = 180 + holder_phase
print holder_crossover_hz holder_pm_deg
.endc
.end
