punlow thd: 1 kHz tone giving VDD - 0.3 V peak to peak at OUT, judged once OUT's mean has settled
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc
.param vdd=1.8 bias_on=1 preset_on=0
.include static_control.inc

* input amplitude from the measured midband gain of 9.88, so that OUT swings VDD - 0.3 V
vin in_source 0 sin({vdd/2} {(vdd-0.3)/(2*9.88)} 1k 0 0 0)
rin in_source in 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref)

* OUT's mean walks with a time constant near 70 ms at tt and 95 ms at ss_cold, so the
* record runs 300 ms and keeps only its last 100 ms
tran 1u 300m 200m 2u
meas tran out_mean avg v(out) from=290m to=300m
meas tran out_early_mean avg v(out) from=200m to=210m
meas tran vref_mean avg v(vref) from=290m to=300m
meas tran out_high max v(out) from=290m to=300m
meas tran out_low min v(out) from=290m to=300m
let out_mean_minus_vref_mv = 1000*(out_mean - vref_mean)
let walk_drift_mv = 1000*(out_mean - out_early_mean)
let out_swing_v = out_high - out_low
print out_mean_minus_vref_mv walk_drift_mv out_swing_v
wrdata thd.dat v(out)
.endc
.end
