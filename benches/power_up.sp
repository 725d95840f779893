punlow power up: VDD ramped from 0 V with EN tied high, OUT at READY against its settled value
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include load.inc
.param vdd=1.8 ramp=10m

* the longest VDD ramp of the datasheet, analog and logic supplies together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vdd})

* the reference stays at mid-supply, IN is a rail that comes up with VDD, code 01 tied
evref vref_source 0 vdd 0 0.5
rref vref_source vref 1k
ein in_source 0 vdd 0 0.5
rin in_source in 1k
rtrim0 vdd trim0 1k
rtrim1 0 trim1 1k

* EN follows VDD from en_from, 1 us for EN tied high; make power-up-late-en raises it after
* the por release while VDD still ramps, and the row power_up_wake 5 ms after the release at
* tt, with VDD settled. CLK comes from the bench from time zero.
.param en_from=1u
ven en_source 0 pwl(0 0 {en_from} 0 {en_from+1u} {vdd*min(1, (en_from+1u)/ramp)} {max(ramp, en_from+2u)} {vdd})
ren en_source en 1k
vclk clk_source 0 pulse(0 {vdd} 10u 1n 1n {0.5/32768-1n} {1/32768})
rclk clk_source clk 1k

.include ../spice/sequencer_cosim.spice
xsequencer en clk seq_por seq_supply_good seq_bias_en seq_out_en seq_preset seq_preset_out seq_hold seq_ready seq_boost seq_boost_full vddd 0 sequencer_cosim vddd={vdd}
xdut vdd 0 vddd in vref out ready trim0 trim1 seq_bias_en seq_out_en seq_preset seq_preset_out seq_hold seq_ready seq_boost seq_boost_full seq_por seq_supply_good punlow
cready ready 0 5f

* the por cell's nodes carry picoamperes while VDD ramps: with the default tolerances
* ngspice needs three times the time at tt, and POR can stay asserted after a fast ramp
.option abstol=1e-15 chgtol=1e-18 method=gear

* READY comes about 4.3 ms after the por release (near 12.5 ms at tt, near 13.6 ms for the row
* power_up_wake), so the record runs 16 ms past it, more than three adaptation time constants
* of ss_cold, for the settled value
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ready) v(xdut.preset) v(vdd) v(seq_por) v(en)
tran 1u 30m 0 2u
let final_vdd = v(vdd)[length(v(vdd))-1]
let ready_share = v(ready)/final_vdd
let preset_share = v(xdut.preset)/final_vdd
let por_share = v(seq_por)/final_vdd
meas tran por_release_time when por_share=0.5 fall=1
let por_release_ms = 1e3*por_release_time
let en_share = v(en)/final_vdd
meas tran en_rise_time when en_share=0.5 rise=1
let en_after_release_ms = 1e3*(en_rise_time - por_release_time)
print por_release_ms en_after_release_ms
wrdata power_up.dat v(out) ready_share preset_share en_share
.endc
.end
