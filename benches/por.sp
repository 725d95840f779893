Punlow power-on clear: release and reassert thresholds, static supply current, glitches on supply ramps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/por.spice
.param vdd=1.8
.csparam supply_final={vdd}

* the cell's supply is ramped by the control section; the sequencer input sits on a copy of it
vdd vdd 0 pwl(0 0 1m 0)
edig vddd 0 vdd 0 1
xpor vdd 0 por por
xseq por 0 0 vddd vddd seq_por sky130_fd_sc_hd__buf_1
cwire por 0 2f

* node currents are a few picoamperes at the slow cold corner, far under the default tolerances
.option abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
save v(vdd) v(por) i(vdd)

* POR is judged from 0.9 V of supply up; below it a 10 us ramp outruns the output inverter
let valid_v = 0.9
let glitch_count = 0

* crossings of a 0/1 vector within a window of its plot's time
define crossings(above, scale, from_t, to_t) floor(0.5 + mean(abs(above[1,length(above)-1] - above[0,length(above)-2]) * (scale[1,length(above)-1] ge from_t) * (scale[1,length(above)-1] le to_t)) * (length(above)-1))

* slow ramp up, hold, slow ramp down
let hold_end = 70m
alter @vdd[pwl] = [ 0 0 50m $&supply_final 70m $&supply_final 570m 0 ]
tran 50u 570m
let half = v(por) - v(vdd)/2
let t_valid = -1
let t_release = -1
let t_reassert = -1
meas tran t_valid when v(vdd)=$&valid_v rise=1
meas tran t_release when half=0 fall=1 from=$&t_valid to=$&hold_end
meas tran t_reassert when half=0 rise=1 from=$&hold_end
if t_valid < 0
  echo "Error: the slow ramp never reaches $&valid_v V"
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

* a clean power-up crosses 90% and 10% of VDD once each, after starting above 90% and before ending under 10%
let above_high = v(por) gt 0.9*v(vdd)
let above_low = v(por) gt 0.1*v(vdd)
let high_crossings = crossings(above_high, time, t_valid, hold_end)
let low_crossings = crossings(above_low, time, t_valid, hold_end)
meas tran por_at_valid find v(por) at=$&t_valid
meas tran por_at_hold find v(por) at=$&hold_end
let glitch_count = glitch_count + abs(high_crossings - 1) + abs(low_crossings - 1)
let glitch_count = glitch_count + (por_at_valid lt 0.9*valid_v) + (por_at_hold gt 0.1*supply_final)

* static current after release at both ends of the supply range
alter @vdd[pwl] = [ 0 0 1m 1.62 60m 1.62 61m 1.98 120m 1.98 ]
tran 50u 120m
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
let glitch_count = glitch_count + (por_low_supply gt 0.162) + (por_high_supply gt 0.198)

* supply current while asserted, held at 1.0 V
alter @vdd[pwl] = [ 0 0 1m 1.0 60m 1.0 ]
tran 50u 60m
meas tran supply_asserted avg i(vdd) from=50m to=60m
meas tran por_asserted find v(por) at=60m
let asserted_current_na = -1e9*supply_asserted
print asserted_current_na
let glitch_count = glitch_count + (por_asserted lt 0.9)

* power-up ramps of 10 us, 1 ms and 10 ms, each held to 100 ms
foreach ramp 10u 1m 10m
  alter @vdd[pwl] = [ 0 0 $ramp $&supply_final 100m $&supply_final ]
  tran 10u 100m
  let t_valid = -1
  let t_release = -1
  meas tran t_valid when v(vdd)=$&valid_v rise=1
  meas tran t_release when v(por)=$&supply_final/2 fall=1 from=$&t_valid
  if t_valid < 0
    echo "Error: the $ramp ramp never reaches $&valid_v V"
    quit 1
  end
  if t_release < 0
    echo "Error: POR is not released after the $ramp ramp"
    quit 1
  end
  meas tran ramp_release_v find v(vdd) at=$&t_release
  let above_high = v(por) gt 0.9*v(vdd)
  let above_low = v(por) gt 0.1*v(vdd)
  let high_crossings = crossings(above_high, time, t_valid, 100m)
  let low_crossings = crossings(above_low, time, t_valid, 100m)
  meas tran por_at_valid find v(por) at=$&t_valid
  meas tran por_at_end find v(por) at=100m
  let ramp_glitches = abs(high_crossings - 1) + abs(low_crossings - 1)
  let ramp_glitches = ramp_glitches + (por_at_valid lt 0.9*valid_v) + (por_at_end gt 0.1*supply_final)
  echo "ramp $ramp: released at $&ramp_release_v V, $&ramp_glitches glitches"
  let glitch_count = glitch_count + ramp_glitches
end
print glitch_count
.endc
.end
