punlow wake: EN high to READY high and OUT within 5 mV of its settled value
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc

* EN rises just after a clock edge, the slowest case for the synchroniser
.param vdd=1.8 en_time=41u
.include sequenced.inc
vin in_source 0 0.5
rin in_source in 1k

* the record runs more than three adaptation time constants of ss_cold (4.7 ms) past READY,
* because leakage on FG moves the settled value away from the one held by the preset
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ready) v(xdut.preset) v(vdd)
tran 0.5u 15.5m 0 1u
let ready_share = v(ready)/v(vdd)
let preset_share = v(xdut.preset)/v(vdd)
wrdata wake.dat v(out) ready_share preset_share
.endc
.end
