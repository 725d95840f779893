punlow top: power-down, wake by the sequencer, then a 1 kHz tone on IN
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc
.param vdd=1.8 en_time=41u
.include sequenced.inc

* the tone starts once READY is high and sits on a DC far from VREF
vin in_source 0 sin(0.5 20m 1k 450u 0 0)
rin in_source in 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(ready) v(vdd)
tran 0.5u 8.4m 0 2u
meas tran ready_at when v(ready)=0.5*v(vdd) rise=1
let ready_us = 1e6*(ready_at - 41u)
print ready_us
wrdata top.dat v(in) v(out)
.endc
.end
