Wake sequencer co-simulation, vector bit order and clock edges

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sequencer_cosim.spice

.param vdd=1.8
.param clock_period={1/32768}
.param clock_start=10u
.param en_rise=47u
.param en_fall=400u

* supply and inputs
vddd vddd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {clock_start} 1n 1n {clock_period/2-1n} {clock_period})
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd} {en_fall} {vdd} {en_fall+1n} 0)
ren en_source en 1k

xsequencer en clk bias_en preset ready vddd 0 sequencer_cosim vddd={vdd}

* output buffers
xbias_en bias_en 0 0 vddd vddd bias_en_out sky130_fd_sc_hd__buf_1
xpreset preset 0 0 vddd vddd preset_out sky130_fd_sc_hd__buf_1
xready ready 0 0 vddd vddd ready_out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vddd) v(en) v(clk) v(bias_en_out) v(preset_out) v(ready_out)
tran 10n 430u

let half = v(vddd)[0]/2
let high = 0.9*v(vddd)[0]
let low = 0.1*v(vddd)[0]
let window = 10n
let clear_limit = 5n

* every measure starts from -1, which a failed meas leaves in place
let en_on = -1
let en_off = -1
let edge2 = -1
let edge7 = -1
let edge8 = -1
let bias_en_on = -1
let preset_off = -1
let ready_on = -1
let bias_en_off = -1
let preset_on = -1
let ready_off = -1
let preset_start = -1
let bias_en_start = -1
let ready_start = -1

meas tran en_on when v(en)=$&half rise=1
meas tran en_off when v(en)=$&half fall=1
meas tran edge2 when v(clk)=$&half rise=2 td=$&en_on
meas tran edge7 when v(clk)=$&half rise=7 td=$&en_on
meas tran edge8 when v(clk)=$&half rise=8 td=$&en_on

* wake
meas tran bias_en_on when v(bias_en_out)=$&half rise=1
meas tran preset_off when v(preset_out)=$&half fall=1
meas tran ready_on when v(ready_out)=$&half rise=1

* clear
meas tran bias_en_off when v(bias_en_out)=$&half fall=1 td=$&en_off
meas tran preset_on when v(preset_out)=$&half rise=1 td=$&en_off
meas tran ready_off when v(ready_out)=$&half fall=1 td=$&en_off

* levels in power-down before wake
let preset_op = v(preset_out)[0]
meas tran preset_start find v(preset_out) at=20u
meas tran bias_en_start find v(bias_en_out) at=20u
meas tran ready_start find v(ready_out) at=20u

let bias_en_us = (bias_en_on - en_on)*1e6
let preset_fall_us = (preset_off - en_on)*1e6
let ready_us = (ready_on - en_on)*1e6
let bias_en_clear = bias_en_off - en_off
let preset_clear = preset_on - en_off
let ready_clear = ready_off - en_off
let clear = bias_en_clear
if preset_clear > clear
  let clear = preset_clear
end
if ready_clear > clear
  let clear = ready_clear
end
let clear_ns = clear*1e9

* checks
let sequence_errors = 0
if en_on < 0 | en_off < 0 | edge2 < 0 | edge7 < 0 | edge8 < 0
  echo "Error: a clock or enable edge was not found"
  let sequence_errors = sequence_errors + 1
end
if bias_en_on < edge2 | bias_en_on > edge2 + window
  echo "Error: bias_en did not rise at clock edge 2"
  let sequence_errors = sequence_errors + 1
end
if preset_off < edge7 | preset_off > edge7 + window
  echo "Error: preset did not fall at clock edge 7"
  let sequence_errors = sequence_errors + 1
end
if ready_on < edge8 | ready_on > edge8 + window
  echo "Error: ready did not rise at clock edge 8"
  let sequence_errors = sequence_errors + 1
end
if bias_en_clear < 0 | preset_clear < 0 | ready_clear < 0 | clear > clear_limit
  echo "Error: the outputs did not clear together when en fell"
  let sequence_errors = sequence_errors + 1
end
if preset_op < high | preset_start < high | bias_en_start < 0 | bias_en_start > low | ready_start < 0 | ready_start > low
  echo "Error: outputs not in the power-down state before wake"
  let sequence_errors = sequence_errors + 1
end

* figures, or failed where a measure found nothing
if bias_en_on < 0 | en_on < 0
  echo "bias_en_us = failed"
else
  print bias_en_us
end
if preset_off < 0 | en_on < 0
  echo "preset_fall_us = failed"
else
  print preset_fall_us
end
if ready_on < 0 | en_on < 0
  echo "ready_us = failed"
else
  print ready_us
end
if bias_en_off < 0 | preset_on < 0 | ready_off < 0 | en_off < 0
  echo "clear_ns = failed"
else
  print clear_ns
end
print sequence_errors
.endc

.end
