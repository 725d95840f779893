punlow powerdown: supply current from VDD with EN low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.param vdd=1.8 bias_on=0 preset_on=1
.include fixture.inc
.include load.inc
.include static_control.inc
vin in_source 0 {vdd/2}
rin in_source in 1k

.control
set num_threads=1
save i(vdd) v(out)
* a transient, because an operating point that fails turns silently into one
tran 1u 400u
meas tran supply_current avg i(vdd) from=300u to=400u
let idd_na = -1e9*supply_current
print idd_na
.endc
.end
