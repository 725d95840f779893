punlow wake: EN high to READY high and OUT within 5 mV of its settled value, codes 01 and 00
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc

* EN rises just after a clock edge, the slowest case for the synchroniser
.param vdd=1.8 en_time=41u
.include sequenced.inc
vin in_source 0 0.5
rin in_source in 1k

* each record runs more than three adaptation time constants of its code at the slowest corner
* past READY, because leakage on FG moves the settled value away from the one held by the preset
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ready) v(xdut.preset) v(vdd) v(vref) v(seq_out_en) v(xdut.iabp) v(xdut.xcore.fg)
tran 0.5u 15.5m 0 1u
let ready_share = v(ready)/v(vdd)
let preset_share = v(xdut.preset)/v(vdd)
wrdata wake.dat v(out) ready_share preset_share v(vref)

* the output enable: IABP against VDD before it, FG against VREF just after it
let out_en_share = v(seq_out_en)/v(vdd)
let vdd_gap = v(vdd) - v(xdut.iabp)
let fg_error = v(xdut.xcore.fg) - v(vref)
wrdata wake_enable.dat out_en_share vdd_gap fg_error

* code 00, whose lower edge is half that of code 01; reset restarts the co-simulated sequencer
* and undoes an alter, so the trim follows it
reset
alter vtrim0 dc = 0
tran 0.5u 30.5m 0 1u
let ready_share = v(ready)/v(vdd)
let preset_share = v(xdut.preset)/v(vdd)
wrdata wake_code00.dat v(out) ready_share preset_share v(vref)
.endc
.end
