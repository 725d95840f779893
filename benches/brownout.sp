Punlow brown-out: falls of VDD with EN and READY high, READY's fall against VDD crossing the supply monitor's trip
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include load.inc
.param vdd=1.8

* timing of the record: a 1 ms power-up with EN high, the power-up count and a wake, then
* eight falls from the supply, to 1.0 V in 10 us, 100 us, 1 ms and 10 ms and the same to 1.3 V,
* each held 1 ms at its floor, back up in 1 ms and followed by the count after the return and a
* wake (128 + 12 cycles, 4.3 ms) with margin
.param ramp=1m hold=1m back=1m recover=5.5m
.param f1=10u f2=100u f3=1m f4=10m
.param t1=6.5m
.param t2={t1+f1+hold+back+recover}
.param t3={t2+f2+hold+back+recover}
.param t4={t3+f3+hold+back+recover}
.param t5={t4+f4+hold+back+recover}
.param t6={t5+f1+hold+back+recover}
.param t7={t6+f2+hold+back+recover}
.param t8={t7+f3+hold+back+recover}
.param t_end={t8+f4+hold+back+recover}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam t6={t6}
.csparam t7={t7}
.csparam t8={t8}
.csparam t_end={t_end}
.csparam supply={vdd}

* one regulator rail for the analog and the logic supply
vdd vdd 0 pwl(0 0 {ramp} {vdd}
+ {t1} {vdd} {t1+f1} 1.0 {t1+f1+hold} 1.0 {t1+f1+hold+back} {vdd}
+ {t2} {vdd} {t2+f2} 1.0 {t2+f2+hold} 1.0 {t2+f2+hold+back} {vdd}
+ {t3} {vdd} {t3+f3} 1.0 {t3+f3+hold} 1.0 {t3+f3+hold+back} {vdd}
+ {t4} {vdd} {t4+f4} 1.0 {t4+f4+hold} 1.0 {t4+f4+hold+back} {vdd}
+ {t5} {vdd} {t5+f1} 1.3 {t5+f1+hold} 1.3 {t5+f1+hold+back} {vdd}
+ {t6} {vdd} {t6+f2} 1.3 {t6+f2+hold} 1.3 {t6+f2+hold+back} {vdd}
+ {t7} {vdd} {t7+f3} 1.3 {t7+f3+hold} 1.3 {t7+f3+hold+back} {vdd}
+ {t8} {vdd} {t8+f4} 1.3 {t8+f4+hold} 1.3 {t8+f4+hold+back} {vdd}
+ {t_end} {vdd})
edig vddd 0 vdd 0 1

.include rail.inc

* the por cell's nodes carry picoamperes while VDD ramps
.option abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
save v(vdd) v(vddd) v(ready) v(seq_ready) v(seq_bias_en) v(seq_supply_good) v(seq_por) v(probe) v(probe_good)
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


* per fall: READY high before it, READY low within 100 us of VDD crossing the trip, and READY
* low again until 128 cycles after VDD has risen back through the rising trip
let level = supply/2
set half = "$&level"
let count_time = 128/32768
set misses = 0
set early = 0
set worst = -1
set starts = ( $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7 $&t8 $&t_end )
set falls = ( 10u 100u 1m 10m 10u 100u 1m 10m )
set floors = ( 1.0 1.0 1.0 1.0 1.3 1.3 1.3 1.3 )
let k = 1
while k le 8
  set start = $starts[$&k]
  let later = k + 1
  set following = $starts[$&later]
  set fall = $falls[$&k]
  set floor = $floors[$&k]
  let t_cross = -1
  let t_low = -1
  let t_back = -1
  let t_again = -1
  * a measure that fails leaves these at values that count as a miss
  let ready_before = -1
  let bias_en_low = -1
  meas tran ready_before find ready_share at=$start
  meas tran t_cross when v(vdd)=$trip_level fall=1 from=$start
  meas tran t_low when ready_share=0.5 fall=1 from=$start
  meas tran t_back when v(vdd)=$return_level rise=1 from=$start
  meas tran t_again when ready_share=0.5 rise=1 from=$start to=$following
  meas tran bias_en_low min v(seq_bias_en) from=$start to=$following
  let delay_us = 1e6*(t_low - t_cross)
  let miss = (ready_before lt 0.5) + (t_cross lt 0) + (t_low lt 0) + (delay_us gt 100)
  let miss = miss gt 0
  let count_us = 1e6*(t_again - t_back)
  let too_early = (t_again gt 0) * (t_again lt (t_back + count_time))
  let missed = $misses + miss
  set misses = "$&missed"
  let earlier = $early + too_early
  set early = "$&earlier"
  if delay_us gt $worst
    set worst = "$&delay_us"
  end
  echo "fall $fall to $floor V: READY low $&delay_us us after VDD crossed $trip_level V, high again $&count_us us after the return, bias_en down to $&bias_en_low V, miss $&miss, early $&too_early"
  let k = k + 1
end
* READY back after the last fall
let last_check = t_end - 10u
let ready_last = -1
meas tran ready_last find ready_share at=$&last_check
let brownout_misses = $misses + $early + (ready_last lt 0.5)
let brownout_early_ready = $early
let brownout_worst_delay_us = $worst
let brownout_trip_v = $trip_level
let brownout_return_v = $return_level
print brownout_misses brownout_early_ready brownout_worst_delay_us brownout_trip_v brownout_return_v
.endc
.end
