* POR figures from the transient plots that the deck left behind

* The deck names slow_plot (supply up to supply_final, held to hold_end, then down to zero),
* current_plot (held at 1.62 V to 60 ms, then at 1.98 V to 120 ms), asserted_plot (held at
* 1.0 V to 60 ms), ramp_plots (supply up to supply_final and held to the end) and cycle_plot
* (powered, switched off, then up again from cycle_start and held to the end), brownout_plots
* (settled at supply_final, from brownout_start down to the plot's floor in the plot's fall
* time, held brownout_hold, back in brownout_return and held to the end), with brownout_falls and
* brownout_floors listed in the same order, and gives supply_final as a vector, from .csparam.
* Each holds v(vdd), v(por) and i(vdd).
.control
* POR is judged from 0.9 V of supply up; below it a 10 us ramp outruns the output inverter
set valid_v = 0.9

* crossings of a 0/1 vector inside a window of its plot's time
define crossings(above, scale, from_t, to_t) floor(0.5 + mean(abs(above[1,length(above)-1] - above[0,length(above)-2]) * (scale[1,length(above)-1] ge from_t) * (scale[1,length(above)-1] le to_t)) * (length(above)-1))

* thresholds on the slow ramp; a failed meas keeps what the name held, so start from -1
setplot $slow_plot
let t_valid = -1
let t_release = -1
let t_reassert = -1
let half = v(por) - v(vdd)/2
meas tran t_valid when v(vdd)=$valid_v rise=1
meas tran t_release when half=0 fall=1 from=$&t_valid to=$hold_end
meas tran t_reassert when half=0 rise=1 from=$hold_end
if t_valid < 0
  echo "Error: the slow ramp never reaches $valid_v V"
  quit 1
end
if t_release < 0
  echo "Error: POR is not released on the slow ramp"
  quit 1
end
if t_reassert < 0
  echo "Error: POR is not asserted again on the slow ramp down"
  quit 1
end
meas tran release_v find v(vdd) at=$&t_release
meas tran reassert_v find v(vdd) at=$&t_reassert
let hysteresis_mv = 1000*(release_v - reassert_v)
print release_v reassert_v hysteresis_mv
set assert_level = "$&reassert_v"

* a clean power-up starts above 90% of VDD, crosses 90% and 10% once each and ends under 10%
let above_high = v(por) gt 0.9*v(vdd)
let above_low = v(por) gt 0.1*v(vdd)
let high_crossings = crossings(above_high, time, t_valid, $hold_end)
let low_crossings = crossings(above_low, time, t_valid, $hold_end)
meas tran por_at_valid find v(por) at=$&t_valid
meas tran por_at_hold find v(por) at=$hold_end
let glitches = abs(high_crossings - 1) + abs(low_crossings - 1)
let glitches = glitches + (por_at_valid lt 0.9*$valid_v) + (por_at_hold gt 0.1*supply_final)
set glitch_total = "$&glitches"

* static current of the released cell at both ends of the supply range
setplot $current_plot
meas tran supply_low avg i(vdd) from=50m to=60m
meas tran supply_high avg i(vdd) from=110m to=120m
meas tran por_low_supply find v(por) at=60m
meas tran por_high_supply find v(por) at=120m
let current_low_na = -1e9*supply_low
let current_high_na = -1e9*supply_high
let current_na = current_low_na
if current_high_na > current_na
  let current_na = current_high_na
end
print current_low_na current_high_na current_na
let glitches = $glitch_total + (por_low_supply gt 0.162) + (por_high_supply gt 0.198)
set glitch_total = "$&glitches"

* supply current while asserted
setplot $asserted_plot
meas tran supply_asserted avg i(vdd) from=50m to=60m
meas tran por_asserted find v(por) at=60m
let asserted_current_na = -1e9*supply_asserted
print asserted_current_na
let glitches = $glitch_total + (por_asserted lt 0.9)
set glitch_total = "$&glitches"

* power-up ramps, the last one after a power cycle that leaves charge on the inner nodes
set ramp_starts = ( )
foreach ramp_plot $ramp_plots
  set ramp_starts = ( $ramp_starts 0 )
end
set ramp_plots = ( $ramp_plots $cycle_plot )
set ramp_starts = ( $ramp_starts $cycle_start )
foreach ramp_plot $ramp_plots
  setplot $ramp_plot
  set ramp_start = $ramp_starts[1]
  shift ramp_starts
  let ramp_end = time[length(time)-1]
  let t_valid = -1
  let t_release = -1
  meas tran t_valid when v(vdd)=$valid_v rise=1 from=$ramp_start
  meas tran t_release when v(por)=$&supply_final/2 fall=last from=$&t_valid
  if t_valid < 0
    echo "Error: the supply in $ramp_plot never reaches $valid_v V"
    quit 1
  end
  if t_release < 0
    echo "Error: POR is not released in $ramp_plot"
    quit 1
  end
  meas tran ramp_release_v find v(vdd) at=$&t_release
  let above_high = v(por) gt 0.9*v(vdd)
  let above_low = v(por) gt 0.1*v(vdd)
  let high_crossings = crossings(above_high, time, t_valid, ramp_end)
  let low_crossings = crossings(above_low, time, t_valid, ramp_end)
  meas tran por_at_valid find v(por) at=$&t_valid
  meas tran por_at_end find v(por) at=$&ramp_end
  let ramp_glitches = abs(high_crossings - 1) + abs(low_crossings - 1)
  let ramp_glitches = ramp_glitches + (por_at_valid lt 0.9*$valid_v) + (por_at_end gt 0.1*supply_final)
  echo "$ramp_plot: released at $&ramp_release_v V, $&ramp_glitches glitches"
  let glitches = $glitch_total + ramp_glitches
  set glitch_total = "$&glitches"
end
let glitch_count = $glitch_total
print glitch_count

* brown-outs: POR above half of VDD from 100 us after the floor to the end of the hold, and
* below it again from 20 ms after the supply is back
if $?brownout_plots = 0
  echo "Error: the deck names no brown-out plots"
  quit 1
end
let plot_count = 0
foreach brownout_plot $brownout_plots
  let plot_count = plot_count + 1
end
if plot_count = 0
  echo "Error: the deck names no brown-out plots"
  quit 1
end
set falls = ( $brownout_falls )
set floors = ( $brownout_floors )
set miss_total = 0
set delay_count = 0
set worst_delay = 0
foreach brownout_plot $brownout_plots
  if $#falls = 0
    echo "Error: fewer brown-out falls than plots"
    quit 1
  end
  if $#floors = 0
    echo "Error: fewer brown-out floors than plots"
    quit 1
  end
  set fall = $falls[1]
  set floor = $floors[1]
  shift falls
  shift floors
  setplot $brownout_plot
  let fall_start = $brownout_start
  let fall_end = fall_start + $fall
  let asserted_from = fall_end + 100u
  let hold_end = fall_end + $brownout_hold
  let cleared_from = hold_end + $brownout_return + 20m
  let run_end = time[length(time)-1]
  if run_end < cleared_from
    echo "Error: $brownout_plot ends before POR must be released again"
    quit 1
  end
  let half = v(por) - v(vdd)/2
  let before = 1
  let lowest = -1
  let highest = 1
  meas tran before find half at=$&fall_start
  meas tran lowest min half from=$&asserted_from to=$&hold_end
  meas tran highest max half from=$&cleared_from to=$&run_end
  let miss = (before ge 0) + (lowest le 0) + (highest ge 0) gt 0
  let misses = $miss_total + miss
  set miss_total = "$&misses"

  * delay from the supply crossing the assert level of the slow fall to POR asserted
  if $fall < 500m
    let t_cross = -1
    let t_assert = -1
    meas tran t_cross when v(vdd)=$assert_level fall=1 from=$&fall_start
    meas tran t_assert when half=0 rise=1 from=$&fall_start to=$&hold_end
    if t_cross > 0
      if t_assert > 0
        let delay = t_assert - t_cross
        if $delay_count = 0
          set worst_delay = "$&delay"
        end
        if delay > $worst_delay
          set worst_delay = "$&delay"
        end
        let count = $delay_count + 1
        set delay_count = "$&count"
      end
    end
  end
  echo "$brownout_plot: fall $fall to $floor V, miss $&miss (POR margins at the fall $&before, in the hold $&lowest, after the return $&highest)"
end
if $#falls > 0
  echo "Error: more brown-out falls than plots"
  quit 1
end
let brownout_misses = $miss_total
print brownout_misses
if $delay_count = 0
  echo "no fast fall crossed the assert level and asserted POR, so brownout_delay_us has no value"
else
  let brownout_delay_us = 1e6*$worst_delay
  print brownout_delay_us
end
.endc
