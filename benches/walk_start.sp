punlow walk start: the thd tone with OUT's DC started at the model's settled walk
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc
.param vdd=1.8 bias_on=1 preset_on=0
.include static_control.inc

* .ic lines for OUT and FG, written by make model-walk from the model's record
.include $ROOT/build/model/walk_start.inc

vin in_source 0 sin({vdd/2} {(vdd-0.3)/(2*9.88)} 1k 0 0 0)
rin in_source in 1k

.control
set num_threads=1
save v(out) v(vref)
tran 1u 100m 0 2u
meas tran out_early avg v(out) from=0 to=20m
meas tran out_late avg v(out) from=80m to=100m
meas tran vref_mean avg v(vref) from=80m to=100m
let walk_early_mv = 1000*(out_early - vref_mean)
let walk_late_mv = 1000*(out_late - vref_mean)
let walk_drift_mv = walk_late_mv - walk_early_mv
print walk_early_mv walk_late_mv walk_drift_mv
.endc
.end
