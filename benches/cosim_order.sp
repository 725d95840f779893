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
.param en_cut=790u
.param en_last=830u
.param por_sleep=800u
.param por_wake=1160u
.param por_width=5u
.param good_rise=87u
.param good_again=665u
.param good_last=870u
.param brown_fall=1030u
.param brown_return=1070u

* supply and inputs
vddd vddd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {clock_start} 1n 1n {clock_period/2-1n} {clock_period})
rclk clk_source clk 1k

* the second wake is cut while both boost levels are high, to see them clear at once, and
* the third is cut by a por pulse shorter than a clock period
ven en_source 0 pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd} {en_fall} {vdd} {en_fall+1n} 0 {en_again} 0 {en_again+1n} {vdd} {en_cut} {vdd} {en_cut+1n} 0 {en_last} 0 {en_last+1n} {vdd})
ren en_source en 1k

* a por pulse while EN is low restarts the power-up count under the third wake, and so does the pulse during it
vpor por_source 0 pwl(0 0 {por_sleep} 0 {por_sleep+1n} {vdd} {por_sleep+por_width} {vdd} {por_sleep+por_width+1n} 0 {por_wake} 0 {por_wake+1n} {vdd} {por_wake+por_width} {vdd} {por_wake+por_width+1n} 0)
rpor por_source por 1k

* supply_good follows each wake's bias 40 us late, rises only between edges 5 and 6 of the
* second wake, and falls after edge 7 of the third for a brown-out
vgood good_source 0 pwl(0 0 {good_rise} 0 {good_rise+1n} {vdd} {en_fall} {vdd} {en_fall+1n} 0 {good_again} 0 {good_again+1n} {vdd} {en_cut} {vdd} {en_cut+1n} 0 {good_last} 0 {good_last+1n} {vdd} {brown_fall} {vdd} {brown_fall+1n} 0 {brown_return} 0 {brown_return+1n} {vdd})
rgood good_source supply_good 1k

xsequencer en clk por supply_good bias_en out_en preset preset_out hold ready boost boost_full vddd 0 sequencer_cosim vddd={vdd}

* output buffers
xbias_en bias_en 0 0 vddd vddd bias_en_buf sky130_fd_sc_hd__buf_1
xpreset preset 0 0 vddd vddd preset_buf sky130_fd_sc_hd__buf_1
xpreset_out preset_out 0 0 vddd vddd preset_out_buf sky130_fd_sc_hd__buf_1
xhold hold 0 0 vddd vddd hold_buf sky130_fd_sc_hd__buf_1
xready ready 0 0 vddd vddd ready_buf sky130_fd_sc_hd__buf_1
xboost boost 0 0 vddd vddd boost_buf sky130_fd_sc_hd__buf_1
xout_en out_en 0 0 vddd vddd out_en_buf sky130_fd_sc_hd__buf_1
xboost_full boost_full 0 0 vddd vddd boost_full_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vddd) v(en) v(clk) v(por) v(supply_good) v(bias_en_buf) v(out_en_buf) v(preset_buf) v(preset_out_buf) v(hold_buf) v(ready_buf) v(boost_buf) v(boost_full_buf)
tran 10n 1.6m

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
let boost_full_before_cut = -1
let edge2 = -1
let edge4 = -1
let edge7 = -1
let edge10 = -1
let edge12 = -1
let bias_en_on = -1
let out_en_on = -1
let preset_off = -1
let preset_out_on = -1
let preset_out_off = -1
let hold_off = -1
let hold_on = -1
let ready_on = -1
let boost_on = -1
let boost_off = -1
let boost_full_on = -1
let boost_full_off = -1
let bias_en_off = -1
let out_en_off = -1
let preset_on = -1
let ready_off = -1
let preset_out_cleared = -1
let hold_cleared = -1
let boost_clear = -1
let boost_full_clear = -1
let preset_start = -1
let preset_out_start = -1
let hold_start = -1
let bias_en_start = -1
let out_en_start = -1
let ready_start = -1
let boost_start = -1
let boost_full_start = -1
let en_again_at = -1
let edge2_again = -1
let edge4_again = -1
let edge7_again = -1
let edge8_again = -1
let preset_out_again_on = -1
let hold_again_off = -1
let preset_held_again = -1
let preset_again_off = -1
let hold_again_on = -1
let boost_again_on = -1
let boost_full_again_on = -1
let por_sleep_off = -1
let preset_sleep = -1
let preset_out_sleep = -1
let hold_sleep = -1
let bias_en_sleep = -1
let out_en_sleep = -1
let ready_sleep = -1
let boost_sleep = -1
let boost_full_sleep = -1
let en_last_at = -1
let edge7_last = -1
let preset_last = -1
let preset_out_last = -1
let hold_last = -1
let out_en_last = -1
let boost_last = -1
let boost_full_last = -1
let good_fall_at = -1
let edge_brown = -1
let out_en_brown_off = -1
let hold_brown_on = -1
let bias_en_brown_off = -1
let bias_en_brown = -1
let preset_brown = -1
let preset_out_brown = -1
let ready_brown = -1
let por_wake_on = -1
let por_wake_off = -1
let bias_en_before_por = -1
let out_en_before_por = -1
let bias_en_por_off = -1
let out_en_por_off = -1
let edge2_por = -1
let edge4_por = -1
let edge12_por = -1
let bias_en_por_on = -1
let out_en_por_on = -1
let preset_cold = -1
let ready_cold = -1
let boost_cold = -1
let boost_full_cold = -1

meas tran en_on when v(en)=$&half rise=1
meas tran en_off when v(en)=$&half fall=1
meas tran en_cut_at when v(en)=$&half fall=2
meas tran edge2 when v(clk)=$&half rise=2 td=$&en_on
meas tran edge4 when v(clk)=$&half rise=4 td=$&en_on
meas tran edge7 when v(clk)=$&half rise=7 td=$&en_on
meas tran edge10 when v(clk)=$&half rise=10 td=$&en_on
meas tran edge12 when v(clk)=$&half rise=12 td=$&en_on

* first wake
meas tran bias_en_on when v(bias_en_buf)=$&half rise=1
meas tran out_en_on when v(out_en_buf)=$&half rise=1
meas tran preset_off when v(preset_buf)=$&half fall=1
meas tran preset_out_on when v(preset_out_buf)=$&half rise=1
meas tran preset_out_off when v(preset_out_buf)=$&half fall=1
meas tran hold_off when v(hold_buf)=$&half fall=1
meas tran hold_on when v(hold_buf)=$&half rise=1
meas tran ready_on when v(ready_buf)=$&half rise=1
meas tran boost_on when v(boost_buf)=$&half rise=1
meas tran boost_off when v(boost_buf)=$&half fall=1
meas tran boost_full_on when v(boost_full_buf)=$&half rise=1
meas tran boost_full_off when v(boost_full_buf)=$&half fall=1

* clear
meas tran bias_en_off when v(bias_en_buf)=$&half fall=1 td=$&en_off
meas tran out_en_off when v(out_en_buf)=$&half fall=1 td=$&en_off
meas tran preset_on when v(preset_buf)=$&half rise=1 td=$&en_off
meas tran ready_off when v(ready_buf)=$&half fall=1 td=$&en_off
let after_clear = en_off + 3u
meas tran preset_out_cleared find v(preset_out_buf) at=$&after_clear
meas tran hold_cleared find v(hold_buf) at=$&after_clear
meas tran boost_clear when v(boost_buf)=$&half fall=1 td=$&en_cut_at
meas tran boost_full_clear when v(boost_full_buf)=$&half fall=1 td=$&en_cut_at
let before_cut = en_cut_at - 1u
meas tran boost_before_cut find v(boost_buf) at=$&before_cut
meas tran boost_full_before_cut find v(boost_full_buf) at=$&before_cut

* levels in power-down before wake
let preset_op = v(preset_buf)[0]
let hold_op = v(hold_buf)[0]
meas tran preset_start find v(preset_buf) at=20u
meas tran preset_out_start find v(preset_out_buf) at=20u
meas tran hold_start find v(hold_buf) at=20u
meas tran bias_en_start find v(bias_en_buf) at=20u
meas tran out_en_start find v(out_en_buf) at=20u
meas tran ready_start find v(ready_buf) at=20u
meas tran boost_start find v(boost_buf) at=20u
meas tran boost_full_start find v(boost_full_buf) at=20u

* second wake, released on edge 8, after supply_good's samples on edges 6 and 7
meas tran en_again_at when v(en)=$&half rise=2
meas tran edge2_again when v(clk)=$&half rise=2 td=$&en_again_at
meas tran edge4_again when v(clk)=$&half rise=4 td=$&en_again_at
meas tran edge7_again when v(clk)=$&half rise=7 td=$&en_again_at
meas tran edge8_again when v(clk)=$&half rise=8 td=$&en_again_at
meas tran preset_out_again_on when v(preset_out_buf)=$&half rise=1 td=$&en_again_at
meas tran hold_again_off when v(hold_buf)=$&half fall=1 td=$&en_again_at
let after_edge7_again = edge7_again + 10u
meas tran preset_held_again find v(preset_buf) at=$&after_edge7_again
meas tran preset_again_off when v(preset_buf)=$&half fall=1 td=$&en_again_at
meas tran hold_again_on when v(hold_buf)=$&half rise=1 td=$&hold_again_off
meas tran boost_again_on when v(boost_buf)=$&half rise=2
meas tran boost_full_again_on when v(boost_full_buf)=$&half rise=2

* por while EN is low leaves the outputs in power-down
meas tran por_sleep_off when v(por)=$&half fall=1
let after_sleep_por = por_sleep_off + 3u
meas tran preset_sleep find v(preset_buf) at=$&after_sleep_por
meas tran preset_out_sleep find v(preset_out_buf) at=$&after_sleep_por
meas tran hold_sleep find v(hold_buf) at=$&after_sleep_por
meas tran bias_en_sleep find v(bias_en_buf) at=$&after_sleep_por
meas tran out_en_sleep find v(out_en_buf) at=$&after_sleep_por
meas tran ready_sleep find v(ready_buf) at=$&after_sleep_por
meas tran boost_sleep find v(boost_buf) at=$&after_sleep_por
meas tran boost_full_sleep find v(boost_full_buf) at=$&after_sleep_por

* third wake, inside the power-up count that por restarted, so the preset is still held after edge 7
meas tran en_last_at when v(en)=$&half rise=3
meas tran edge7_last when v(clk)=$&half rise=7 td=$&en_last_at
let after_edge7_last = edge7_last + 10u
meas tran preset_last find v(preset_buf) at=$&after_edge7_last
meas tran preset_out_last find v(preset_out_buf) at=$&after_edge7_last
meas tran hold_last find v(hold_buf) at=$&after_edge7_last
meas tran out_en_last find v(out_en_buf) at=$&after_edge7_last
meas tran boost_last find v(boost_buf) at=$&after_edge7_last
meas tran boost_full_last find v(boost_full_buf) at=$&after_edge7_last

* brown-out in the third wake: cleared on the edge that samples supply_good low, bias_en kept
meas tran good_fall_at when v(supply_good)=$&half fall=3
meas tran edge_brown when v(clk)=$&half rise=1 td=$&good_fall_at
meas tran out_en_brown_off when v(out_en_buf)=$&half fall=1 td=$&good_fall_at
meas tran hold_brown_on when v(hold_buf)=$&half rise=1 td=$&good_fall_at
meas tran bias_en_brown_off when v(bias_en_buf)=$&half fall=1 td=$&good_fall_at
let after_brown = edge_brown + 10u
meas tran bias_en_brown find v(bias_en_buf) at=$&after_brown
meas tran preset_brown find v(preset_buf) at=$&after_brown
meas tran preset_out_brown find v(preset_out_buf) at=$&after_brown
meas tran ready_brown find v(ready_buf) at=$&after_brown

* por during the third wake, then the power-up count again
meas tran por_wake_on when v(por)=$&half rise=2
meas tran por_wake_off when v(por)=$&half fall=2
let before_por = por_wake_on - 1u
meas tran bias_en_before_por find v(bias_en_buf) at=$&before_por
meas tran out_en_before_por find v(out_en_buf) at=$&before_por
meas tran bias_en_por_off when v(bias_en_buf)=$&half fall=1 td=$&por_wake_on
meas tran out_en_por_off when v(out_en_buf)=$&half fall=1 td=$&por_wake_on
meas tran edge2_por when v(clk)=$&half rise=2 td=$&por_wake_off
meas tran edge4_por when v(clk)=$&half rise=4 td=$&por_wake_off
meas tran edge12_por when v(clk)=$&half rise=12 td=$&por_wake_off
meas tran bias_en_por_on when v(bias_en_buf)=$&half rise=1 td=$&por_wake_off
meas tran out_en_por_on when v(out_en_buf)=$&half rise=1 td=$&por_wake_off
let after_edge12_por = edge12_por + 10u
meas tran preset_cold find v(preset_buf) at=$&after_edge12_por
meas tran ready_cold find v(ready_buf) at=$&after_edge12_por
meas tran boost_cold find v(boost_buf) at=$&after_edge12_por
meas tran boost_full_cold find v(boost_full_buf) at=$&after_edge12_por

let bias_en_us = (bias_en_on - en_on)*1e6
let out_en_us = (out_en_on - en_on)*1e6
let preset_fall_us = (preset_off - en_on)*1e6
let boost_full_fall_us = (boost_full_off - en_on)*1e6
let ready_us = (ready_on - en_on)*1e6
let bias_en_clear = bias_en_off - en_off
let out_en_clear = out_en_off - en_off
let preset_clear = preset_on - en_off
let ready_clear = ready_off - en_off
let boost_clear_time = boost_clear - en_cut_at
let boost_full_clear_time = boost_full_clear - en_cut_at
let clear = bias_en_clear
if out_en_clear > clear
  let clear = out_en_clear
end
if preset_clear > clear
  let clear = preset_clear
end
if ready_clear > clear
  let clear = ready_clear
end
if boost_clear_time > clear
  let clear = boost_clear_time
end
if boost_full_clear_time > clear
  let clear = boost_full_clear_time
end
let clear_ns = clear*1e9
let por_clear = bias_en_por_off - por_wake_on
if out_en_por_off - por_wake_on > por_clear
  let por_clear = out_en_por_off - por_wake_on
end
let por_clear_ns = por_clear*1e9
let brown_us = (out_en_brown_off - good_fall_at)*1e6

* checks
let sequence_errors = 0
if en_on < 0 | en_off < 0 | en_cut_at < 0 | edge2 < 0 | edge4 < 0 | edge7 < 0 | edge10 < 0 | edge12 < 0
  echo "Error: a clock or enable edge was not found"
  let sequence_errors = sequence_errors + 1
end
if bias_en_on < edge2 | bias_en_on > edge2 + window
  echo "Error: bias_en did not rise at clock edge 2"
  let sequence_errors = sequence_errors + 1
end
if preset_out_on < edge2 | preset_out_on > edge2 + window
  echo "Error: preset_out did not rise at clock edge 2"
  let sequence_errors = sequence_errors + 1
end
if out_en_on < edge4 | out_en_on > edge4 + window
  echo "Error: out_en did not rise at clock edge 4"
  let sequence_errors = sequence_errors + 1
end
if hold_off < edge4 | hold_off > edge4 + window
  echo "Error: hold did not fall at clock edge 4"
  let sequence_errors = sequence_errors + 1
end
if preset_off < edge7 | preset_off > edge7 + window
  echo "Error: preset did not fall at clock edge 7"
  let sequence_errors = sequence_errors + 1
end
if preset_out_off < edge7 | preset_out_off > edge7 + window
  echo "Error: preset_out did not fall at clock edge 7"
  let sequence_errors = sequence_errors + 1
end
if hold_on < edge7 | hold_on > edge7 + window
  echo "Error: hold did not rise at clock edge 7"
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
if boost_full_on < edge7 | boost_full_on > edge7 + window
  echo "Error: boost_full did not rise at clock edge 7"
  let sequence_errors = sequence_errors + 1
end
if boost_full_off < edge10 | boost_full_off > edge10 + window
  echo "Error: boost_full did not fall at clock edge 10"
  let sequence_errors = sequence_errors + 1
end
if bias_en_clear < 0 | out_en_clear < 0 | preset_clear < 0 | ready_clear < 0 | clear > clear_limit
  echo "Error: the outputs did not clear together when en fell"
  let sequence_errors = sequence_errors + 1
end
if preset_out_cleared < 0 | preset_out_cleared > low | hold_cleared < high
  echo "Error: preset_out and hold not in the power-down state after en fell"
  let sequence_errors = sequence_errors + 1
end
if boost_before_cut < high | boost_clear < 0 | boost_clear_time > clear_limit
  echo "Error: boost did not clear at once when en fell during the boost"
  let sequence_errors = sequence_errors + 1
end
if boost_full_before_cut < high | boost_full_clear < 0 | boost_full_clear_time > clear_limit
  echo "Error: boost_full did not clear at once when en fell during the boost"
  let sequence_errors = sequence_errors + 1
end
if preset_op < high | hold_op < high | preset_start < high | hold_start < high | preset_out_start < 0 | preset_out_start > low | bias_en_start < 0 | bias_en_start > low | out_en_start < 0 | out_en_start > low | ready_start < 0 | ready_start > low | boost_start < 0 | boost_start > low | boost_full_start < 0 | boost_full_start > low
  echo "Error: outputs not in the power-down state before wake"
  let sequence_errors = sequence_errors + 1
end
if en_again_at < 0 | edge2_again < 0 | preset_out_again_on < edge2_again | preset_out_again_on > edge2_again + window | edge4_again < 0 | hold_again_off < edge4_again | hold_again_off > edge4_again + window
  echo "Error: preset_out and hold did not move on edges 2 and 4 of the second wake"
  let sequence_errors = sequence_errors + 1
end
if edge7_again < 0 | preset_held_again < high | edge8_again < 0 | preset_again_off < edge8_again | preset_again_off > edge8_again + window | hold_again_on < edge8_again | hold_again_on > edge8_again + window
  echo "Error: the second wake was not released on the edge after two high supply_good samples"
  let sequence_errors = sequence_errors + 1
end
if boost_again_on < edge8_again | boost_again_on > edge8_again + window | boost_full_again_on < edge8_again | boost_full_again_on > edge8_again + window
  echo "Error: the boost of the second wake did not start on its release"
  let sequence_errors = sequence_errors + 1
end
if por_sleep_off < 0 | preset_sleep < high | hold_sleep < high | preset_out_sleep < 0 | preset_out_sleep > low | bias_en_sleep < 0 | bias_en_sleep > low | out_en_sleep < 0 | out_en_sleep > low | ready_sleep < 0 | ready_sleep > low | boost_sleep < 0 | boost_sleep > low | boost_full_sleep < 0 | boost_full_sleep > low
  echo "Error: outputs left the power-down state after por with EN low"
  let sequence_errors = sequence_errors + 1
end
if en_last_at < 0 | edge7_last < 0 | preset_last < high | preset_out_last < high | hold_last < 0 | hold_last > low | out_en_last < high | boost_last < 0 | boost_last > low | boost_full_last < 0 | boost_full_last > low
  echo "Error: the wake after por with EN low did not wait for the power-up count"
  let sequence_errors = sequence_errors + 1
end
if good_fall_at < 0 | edge_brown < 0 | out_en_brown_off < edge_brown | out_en_brown_off > edge_brown + window | hold_brown_on < edge_brown | hold_brown_on > edge_brown + window
  echo "Error: out_en and hold did not clear on the edge that sampled supply_good low"
  let sequence_errors = sequence_errors + 1
end
if bias_en_brown < high | preset_brown < high | preset_out_brown < high | ready_brown < 0 | ready_brown > low | bias_en_brown_off < por_wake_on
  echo "Error: bias_en did not stay high, or the preset was not held, through the brown-out"
  let sequence_errors = sequence_errors + 1
end
if por_wake_on < 0 | bias_en_before_por < high | out_en_before_por < high | bias_en_por_off < 0 | out_en_por_off < 0 | por_clear > clear_limit
  echo "Error: bias_en and out_en did not clear at once when por rose during a wake"
  let sequence_errors = sequence_errors + 1
end
if por_wake_off < 0 | edge2_por < 0 | bias_en_por_on < edge2_por | bias_en_por_on > edge2_por + window
  echo "Error: bias_en did not rise at clock edge 2 after por fell"
  let sequence_errors = sequence_errors + 1
end
if edge4_por < 0 | out_en_por_on < edge4_por | out_en_por_on > edge4_por + window
  echo "Error: out_en did not rise at clock edge 4 after por fell"
  let sequence_errors = sequence_errors + 1
end
if edge12_por < 0 | preset_cold < high | ready_cold < 0 | ready_cold > low | boost_cold < 0 | boost_cold > low | boost_full_cold < 0 | boost_full_cold > low
  echo "Error: the preset did not wait for the power-up count after por fell with EN high"
  let sequence_errors = sequence_errors + 1
end

* figures, or failed where a measure found nothing
if bias_en_on < 0 | en_on < 0
  echo "bias_en_us = failed"
else
  print bias_en_us
end
if out_en_on < 0 | en_on < 0
  echo "out_en_us = failed"
else
  print out_en_us
end
if preset_off < 0 | en_on < 0
  echo "preset_fall_us = failed"
else
  print preset_fall_us
end
if boost_full_off < 0 | en_on < 0
  echo "boost_full_fall_us = failed"
else
  print boost_full_fall_us
end
if ready_on < 0 | en_on < 0
  echo "ready_us = failed"
else
  print ready_us
end
if bias_en_off < 0 | out_en_off < 0 | preset_on < 0 | ready_off < 0 | en_off < 0 | boost_clear < 0 | boost_full_clear < 0 | en_cut_at < 0
  echo "clear_ns = failed"
else
  print clear_ns
end
if bias_en_por_off < 0 | out_en_por_off < 0 | por_wake_on < 0
  echo "por_clear_ns = failed"
else
  print por_clear_ns
end
if out_en_brown_off < 0 | good_fall_at < 0
  echo "brown_us = failed"
else
  print brown_us
end
print sequence_errors
.endc

.end
