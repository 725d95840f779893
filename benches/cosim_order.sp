Wake sequencer co-simulation, vector bit order and clock edges

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sequencer_cosim.spice

.param vdd=1.8
.param clock_period={1/32768}
.param clock_start=10u
.param en_rise=47u
.param en_fall=480u
.param en_again=500u
.param en_cut=780u

* supply and inputs
vddd vddd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {clock_start} 1n 1n {clock_period/2-1n} {clock_period})
rclk clk_source clk 1k
* the second wake is cut while boost is high, to see boost clear at once
ven en_source 0 pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd} {en_fall} {vdd} {en_fall+1n} 0 {en_again} 0 {en_again+1n} {vdd} {en_cut} {vdd} {en_cut+1n} 0)
ren en_source en 1k

xsequencer en clk bias_en preset ready boost vddd 0 sequencer_cosim vddd={vdd}

* output buffers
xbias_en bias_en 0 0 vddd vddd bias_en_out sky130_fd_sc_hd__buf_1
xpreset preset 0 0 vddd vddd preset_out sky130_fd_sc_hd__buf_1
xready ready 0 0 vddd vddd ready_out sky130_fd_sc_hd__buf_1
xboost boost 0 0 vddd vddd boost_out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vddd) v(en) v(clk) v(bias_en_out) v(preset_out) v(ready_out) v(boost_out)
tran 10n 800u

let half = v(vddd)[0]/2
let high = 0.9*v(vddd)[0]
let low = 0.1*v(vddd)[0]
let window = 10n
let clear_limit = 5n

* every measure starts from -1, which a failed meas leaves in place
let en_on = -1
let en_off = -1
let en_cut_at = -1
let boost_before_cut = -1
let edge2 = -1
let edge7 = -1
let edge12 = -1
let bias_en_on = -1
let preset_off = -1
let ready_on = -1
let boost_on = -1
let boost_off = -1
let bias_en_off = -1
let preset_on = -1
let ready_off = -1
let boost_clear = -1
let preset_start = -1
let bias_en_start = -1
let ready_start = -1
let boost_start = -1

meas tran en_on when v(en)=$&half rise=1
meas tran en_off when v(en)=$&half fall=1
meas tran en_cut_at when v(en)=$&half fall=2
meas tran edge2 when v(clk)=$&half rise=2 td=$&en_on
meas tran edge7 when v(clk)=$&half rise=7 td=$&en_on
meas tran edge12 when v(clk)=$&half rise=12 td=$&en_on

* wake
meas tran bias_en_on when v(bias_en_out)=$&half rise=1
meas tran preset_off when v(preset_out)=$&half fall=1
meas tran ready_on when v(ready_out)=$&half rise=1
meas tran boost_on when v(boost_out)=$&half rise=1
meas tran boost_off when v(boost_out)=$&half fall=1

* clear
meas tran bias_en_off when v(bias_en_out)=$&half fall=1 td=$&en_off
meas tran preset_on when v(preset_out)=$&half rise=1 td=$&en_off
meas tran ready_off when v(ready_out)=$&half fall=1 td=$&en_off
meas tran boost_clear when v(boost_out)=$&half fall=1 td=$&en_cut_at
let before_cut = en_cut_at - 1u
meas tran boost_before_cut find v(boost_out) at=$&before_cut

* levels in power-down before wake
let preset_op = v(preset_out)[0]
meas tran preset_start find v(preset_out) at=20u
meas tran bias_en_start find v(bias_en_out) at=20u
meas tran ready_start find v(ready_out) at=20u
meas tran boost_start find v(boost_out) at=20u

let bias_en_us = (bias_en_on - en_on)*1e6
let preset_fall_us = (preset_off - en_on)*1e6
let ready_us = (ready_on - en_on)*1e6
let bias_en_clear = bias_en_off - en_off
let preset_clear = preset_on - en_off
let ready_clear = ready_off - en_off
let boost_clear_time = boost_clear - en_cut_at
let clear = bias_en_clear
if preset_clear > clear
  let clear = preset_clear
end
if ready_clear > clear
  let clear = ready_clear
end
if boost_clear_time > clear
  let clear = boost_clear_time
end
let clear_ns = clear*1e9

* checks
let sequence_errors = 0
if en_on < 0 | en_off < 0 | en_cut_at < 0 | edge2 < 0 | edge7 < 0 | edge12 < 0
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
if ready_on < edge12 | ready_on > edge12 + window
  echo "Error: ready did not rise at clock edge 12"
  let sequence_errors = sequence_errors + 1
end
if boost_on < edge7 | boost_on > edge7 + window
  echo "Error: boost did not rise at clock edge 7"
  let sequence_errors = sequence_errors + 1
end
if boost_off < edge12 | boost_off > edge12 + window
  echo "Error: boost did not fall at clock edge 12"
  let sequence_errors = sequence_errors + 1
end
if bias_en_clear < 0 | preset_clear < 0 | ready_clear < 0 | clear > clear_limit
  echo "Error: the outputs did not clear together when en fell"
  let sequence_errors = sequence_errors + 1
end
if boost_before_cut < high | boost_clear < 0 | boost_clear_time > clear_limit
  echo "Error: boost did not clear at once when en fell during the boost"
  let sequence_errors = sequence_errors + 1
end
if preset_op < high | preset_start < high | bias_en_start < 0 | bias_en_start > low | ready_start < 0 | ready_start > low | boost_start < 0 | boost_start > low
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
if bias_en_off < 0 | preset_on < 0 | ready_off < 0 | en_off < 0 | boost_clear < 0 | en_cut_at < 0
  echo "clear_ns = failed"
else
  print clear_ns
end
print sequence_errors
.endc

.end
