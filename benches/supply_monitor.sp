Punlow supply monitor: trip levels on slow ramps, delay after falls, start-up from the bias enable, supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/supply_monitor.spice
.param vdd=1.8
.csparam supply_final={vdd}

* VDD is set by the control section; the logic supply follows it
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
edig vddd 0 vdd 0 1

* bias enable through the interface cells of the top level, its level on the logic supply
venable step 0 pwl(0 0 10u 0 10.001u 1)
bctl ctl 0 v=v(vddd)*v(step)
xen ctl 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
xenb ctl 0 0 vddd vddd enb sky130_fd_sc_hd__inv_1

xbias vdd 0 en enb itail iabp iabn irefp irefn irep imon bias

* the other outputs into fixed loads near their operating points
vtail itail 0 0.9
vabp iabp 0 0.5
vabn iabn 0 1.0
vrefp irefp 0 1.0
vrefn irefn 0 0.9
vrep irep 0 0.5

* monitor with its supply and feed measured, and the sequencer input on the logic supply
vmonitor vdd vdd_monitor 0
vfeed imon imon_monitor 0
xmonitor vdd_monitor 0 enb imon_monitor supply_good supply_monitor
xgood supply_good 0 0 vddd vddd seq_supply_good sky130_fd_sc_hd__buf_1

.option method=gear

.control
set num_threads=1
save v(vdd) v(supply_good) v(seq_supply_good) i(vmonitor) i(vfeed)
set enable_time = 10u
set settle = 300u

* power-down leakage and start-up at the corner's supply
tran 100n 400u 0 1u
meas tran leak_supply avg i(vmonitor) from=2u to=9u
meas tran leak_feed avg i(vfeed) from=2u to=9u
meas tran run_supply avg i(vmonitor) from=300u to=400u
meas tran run_feed avg i(vfeed) from=300u to=400u
let monitor_leakage_na = -1e9*(leak_supply + leak_feed)
let monitor_current_na = -1e9*(run_supply + run_feed)

* the output's last crossing of half the supply after the enable, and every crossing
let half = v(supply_good) - v(vdd)/2
let above = half gt 0
let count = length(above)
let changes = abs(above[1,count-1] - above[0,count-2]) * (time[1,count-1] gt $enable_time)
let start_crossings = floor(0.5 + mean(changes)*(count-1))
let t_good = -1
meas tran t_good when half=0 cross=last
meas tran good_at_end find v(supply_good) at=399u
if t_good < 0
  echo "Error: the output never crosses half the supply after the enable"
  quit 1
end
let start_good_us = 1e6*(t_good - $enable_time)
print monitor_current_na monitor_leakage_na start_good_us good_at_end start_crossings

* trip levels: down to 1.2 V in 400 ms and back in 400 ms
alter @vdd[pwl] = [ 0 $&supply_final $settle $&supply_final 400.3m 1.2 800.3m $&supply_final 801m $&supply_final ]
tran 1u 801m 0 20u
let half = v(supply_good) - v(vdd)/2
let t_fall = -1
let t_rise = -1
meas tran t_fall when half=0 fall=1 from=$settle
meas tran t_rise when half=0 rise=1 from=400.3m
if t_fall < 0
  echo "Error: the output does not fall on the slow ramp"
  quit 1
end
if t_rise < 0
  echo "Error: the output does not rise on the slow ramp"
  quit 1
end
meas tran falling_trip_v find v(vdd) at=$&t_fall
meas tran rising_trip_v find v(vdd) at=$&t_rise
let hysteresis_mv = 1000*(rising_trip_v - falling_trip_v)
print falling_trip_v rising_trip_v hysteresis_mv
set trip_level = "$&falling_trip_v"

* falls from the supply to each floor, held 1 ms, back in 1 ms and held 1 ms; the delay runs from
* VDD crossing the slow ramp's falling trip to the sequencer input falling through half its supply.
* A fall counts as missed after 90 us, because READY is gated by supply_good in the top level and
* no sampling delay adds to the monitor's own
set miss_total = 0
set return_total = 0
foreach floor 1.0 1.3
  foreach fall 10u 100u 1m 10m 50m 500m
    let fall_end = $settle + $fall
    let hold_end = fall_end + 1m
    let back = hold_end + 1m
    let run_end = back + 1m
    let max_step = $fall/500
    if max_step gt 20u
      let max_step = 20u
    end
    let check_at = run_end - 10u
    set check_at = "$&check_at"
    alter @vdd[pwl] = [ 0 $&supply_final $settle $&supply_final $&fall_end $floor $&hold_end $floor $&back $&supply_final $&run_end $&supply_final ]
    tran 1u $&run_end 0 $&max_step
    let half = v(seq_supply_good) - v(vdd)/2
    let t_cross = -1
    let t_low = -1
    meas tran t_cross when v(vdd)=$trip_level fall=1 from=$settle
    meas tran t_low when half=0 fall=1 from=$settle
    meas tran good_end find half at=$check_at
    if t_cross < 0
      echo "Error: the fall to $floor V in $fall never crosses the trip level"
      quit 1
    end
    let delay_us = 1e6*(t_low - t_cross)
    let miss = ((t_low lt 0) + (delay_us gt 90)) gt 0
    let misses = $miss_total + miss
    set miss_total = "$&misses"
    let returned = good_end gt 0
    let returns = $return_total + (1 - returned)
    set return_total = "$&returns"
    echo "fall $fall to $floor V: delay_us $&delay_us, miss $&miss, high again $&returned"
  end
end
let monitor_misses = $miss_total
let return_misses = $return_total
print monitor_misses return_misses
.endc
.end
