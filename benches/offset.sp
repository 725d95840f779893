punlow offset: OUT minus VREF at the operating point, one mismatch sample a run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc
.param vdd=1.8 bias_on=1 preset_on=0
.include static_control.inc
vin in_source 0 {vdd/2}
rin in_source in 1k

.control
set num_threads=1
op
let offset_mv = 1000*(v(out)-v(vref))
let fg_minus_vref_mv = 1000*(v(xdut.xcore.fg)-v(vref))
print offset_mv fg_minus_vref_mv
.endc
.end
