punlow switching_ripple: OUT's mean under 20 mV of 200 kHz ripple on IN with a 1 kHz tone, codes 01 and 00
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc
.param vdd=1.8 bias_on=1 preset_on=0 ripple_hz=200k

* 200 kHz left the largest shift of 100, 200 and 500 kHz in trial runs at tt and ff_hot,
* and the ripple reaching FG falls with frequency above it
.csparam ripple_hz_cs={ripple_hz}
.include static_control.inc
vin in_source 0 sin({vdd/2} 2m 1k 0 0 0)
vripple in_source ripple_source sin(0 20m {ripple_hz} 0 0 0)
rin ripple_source in 1k

* OUT's mean settles with the adaptation time constant, near 5 ms at code 01 and 10 ms at
* code 00 at the slowest corner, so the records run 20 and 40 ms and print their last drift
.control
set num_threads=1
save v(out)
let step = 1/(20*ripple_hz_cs)

op
let quiet = v(out)
set quiet_volts = "$&quiet"
tran $&step 15m 0 $&step
meas tran out_mean avg v(out) from=13m to=15m
meas tran out_early avg v(out) from=9m to=11m
let switching_ripple_mv = 1000*(out_mean - $quiet_volts)
let switching_drift_mv = 1000*(out_mean - out_early)
print switching_ripple_mv switching_drift_mv

alter vtrim0 dc = 0
op
let quiet = v(out)
set quiet_volts = "$&quiet"
tran $&step 25m 0 $&step
meas tran out_mean avg v(out) from=22m to=25m
meas tran out_early avg v(out) from=16m to=19m
let switching_ripple_code00_mv = 1000*(out_mean - $quiet_volts)
let switching_drift_code00_mv = 1000*(out_mean - out_early)
print switching_ripple_code00_mv switching_drift_code00_mv
.endc
.end
