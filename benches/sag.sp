Punlow supply sag: VDD from 1.8 V to 1.0 V over 50 ms and back with EN high, READY and bias_en through it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include load.inc
.param vdd=1.8

* a 1 ms power-up at the corner's supply, the power-up count and a wake, then the sag from 1.8 V;
* the record runs 10 ms past the return, for the count after it and a wake
.param ramp=1m top=1.8 sag_start=7m sag=50m
.param t_end={sag_start+2*sag+10m}
.csparam sag_start={sag_start}
.csparam sag_bottom={sag_start+sag}
.csparam sag_end={sag_start+2*sag}
.csparam t_end={t_end}
.csparam supply={vdd}
vdd vdd 0 pwl(0 0 {ramp} {vdd} {sag_start-1m} {vdd} {sag_start} {top} {sag_start+sag} 1.0
+ {sag_start+2*sag} {top} {t_end} {top})
edig vddd 0 vdd 0 1

.include rail.inc

* the por cell's nodes carry picoamperes while VDD ramps
.option abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
save v(vdd) v(vddd) v(ready) v(seq_ready) v(seq_bias_en) v(seq_supply_good) v(seq_por) v(out) v(vref) v(probe) v(probe_good)
tran 2u $&t_end 0 10u
set record = $curplot

* the monitor's static trips, from the copy's supply swept in dc after the record, whose plot
* the measures then return to
dc vprobe $&supply 1.2 -1m
let probe_half = v(probe_good) - v(probe)/2
let trip_v = -1
meas dc trip_v when probe_half=0 fall=1
if trip_v < 0
  echo "Error: the monitor's copy never trips in its dc sweep down"
  quit 1
end
set trip_level = "$&trip_v"
dc vprobe 1.2 $&supply 1m
let probe_half = v(probe_good) - v(probe)/2
let return_v = -1
meas dc return_v when probe_half=0 rise=1
if return_v < 0
  echo "Error: the monitor's copy never returns in its dc sweep up"
  quit 1
end
set return_level = "$&return_v"

setplot $record

* READY at the pin, on the logic supply, which follows VDD
let ready_share = v(ready)/(v(vddd) + 1m)


let level = supply/2
set half = "$&level"
let count_time = 128/32768
let t_cross = -1
let t_low = -1
let t_back = -1
let t_again = -1
* a measure that fails leaves these at values that fail their figures
let ready_before = -1
let bias_en_min = -1
let por_max = 2*supply
let out_at_ready = -1
let vref_at_ready = 0
meas tran ready_before find ready_share at=$&sag_start
meas tran t_cross when v(vdd)=$trip_level fall=1 from=$&sag_start
meas tran t_low when ready_share=0.5 fall=1 from=$&sag_start
meas tran t_back when v(vdd)=$return_level rise=1 from=$&sag_bottom
meas tran t_again when ready_share=0.5 rise=1 from=$&sag_start
meas tran bias_en_min min v(seq_bias_en) from=$&sag_start to=$&t_end
meas tran por_max max v(seq_por) from=$&sag_start to=$&t_end
let sag_delay_us = 1e6*(t_low - t_cross)
let sag_count_us = 1e6*(t_again - t_back)
let sag_ready_early = (t_again lt (t_back + count_time)) + (ready_before lt 0.5) + (t_low lt 0)
let sag_bias_en_steady = bias_en_min gt level
let sag_por_asserted = por_max gt level
meas tran out_at_ready find v(out) at=$&t_again
meas tran vref_at_ready find v(vref) at=$&t_again
let sag_out_at_ready_mv = 1e3*(out_at_ready - vref_at_ready)
let trip_falling_v = $trip_level
let trip_rising_v = $return_level
print trip_falling_v trip_rising_v sag_delay_us sag_count_us sag_ready_early sag_bias_en_steady sag_por_asserted sag_out_at_ready_mv
.endc
.end
