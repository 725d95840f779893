* brown-out figures of the whole circuit on one rail
*
* The deck that includes this gives VDD's falls (each settled at supply, down to its floor in
* its fall time, held 1 ms, back in 1 ms and followed by the count after the return and a
* wake), defines t_end and supply with .csparam, and sets before it fall_count, starts (each
* fall's start, then t_end), falls and floors in the same order.
.control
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
let count_time = 128/32768
set misses = 0
set early = 0
set worst = -1
let k = 1
while k le $fall_count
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
