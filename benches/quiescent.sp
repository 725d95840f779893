punlow quiescent: supply current with no resistive load, after a settled start
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.param vdd=1.8 bias_on=1 preset_on=0
.include fixture.inc
cload out 0 5p
.include static_control.inc
vin in_source 0 {vdd/2}
rin in_source in 1k

.control
set num_threads=1
save i(vdd)
* a transient, so that a start-up the operating point missed still shows
tran 1u 400u
meas tran supply_current avg i(vdd) from=300u to=400u
let idd_ua = -1e6*supply_current
print idd_ua
.endc
.end
