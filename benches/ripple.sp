punlow ripple: OUT's mean under a 10 kHz ripple that swings OUT by 0.66 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc
.param vdd=1.8 bias_on=1 preset_on=0
.include static_control.inc

* 9.5 is the gain at 10 kHz at tt, so that OUT swings about 0.66 V either side of VREF there;
* the slower corners swing less, and the bench prints the swing
vin in_source 0 sin({vdd/2} {0.66/9.5} 10k 0 0 0)
rin in_source in 1k

.control
set num_threads=1
save v(out) v(vref)
* OUT's mean settles with a time constant near 15 ms, so the record runs 60 ms
tran 0.5u 60m 0 1u
meas tran out_mean avg v(out) from=55m to=60m
meas tran vref_mean avg v(vref) from=55m to=60m
meas tran out_high max v(out) from=55m to=60m
meas tran out_low min v(out) from=55m to=60m
let ripple_walk_mv = 1000*(out_mean - vref_mean)
let ripple_swing_v = out_high - out_low
print ripple_walk_mv ripple_swing_v
.endc
.end
