punlow wake_ripple: OUT's mean per ripple period at READY against its settled mean
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc

.param vdd=1.8 en_time=41u
.include sequenced.inc

* ripple on IN peaks when the preset falls, on clock edge 7 after EN (edge 8 of the clock source)
.param release_time={10u + 8/32768}
.param ripple_peak=2m
.param ripple_hz=10k
vin in_source 0 sin(0.5 {ripple_peak} {ripple_hz} 0 0 {90 - 360*ripple_hz*release_time})
rin in_source in 1k

* 10 kHz for the row, then 1 kHz printed alone
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ready) v(xdut.preset) v(vdd)
tran 0.5u 15.5m 0 1u
let ready_share = v(ready)/v(vdd)
let preset_share = v(xdut.preset)/v(vdd)
wrdata wake_ripple_10k.dat v(out) ready_share preset_share

* reset restarts the co-simulated sequencer too, and the measure fails if the preset never falls
alterparam ripple_hz=1k
reset
tran 0.5u 15.5m 0 1u
let ready_share = v(ready)/v(vdd)
let preset_share = v(xdut.preset)/v(vdd)
wrdata wake_ripple_1k.dat v(out) ready_share preset_share
.endc
.end
