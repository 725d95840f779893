punlow switching_ripple: OUT's mean under 20 mV of 200 kHz ripple on IN with a 1 kHz tone, codes 01 and 00
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc
.param vdd=1.8 bias_on=1 preset_on=0 ripple_hz=200k

* 200 kHz left the largest shift of 100, 200 and 500 kHz in trial runs at tt and ff_hot,
* and the ripple reaching FG falls with frequency above it
.csparam ripple_hz_cs={ripple_hz}
.include static_control.inc
vin in_source 0 sin({vdd/2} 2m 1k 0 0 0)
vripple in_source ripple_source sin(0 20m {ripple_hz} 0 0 0)
rin ripple_source in 1k

* OUT's mean settles with the adaptation time constant, near 5 ms at code 01 and 10 ms at
* code 00 at the slowest corner. Each record is paused at the end of every 2 ms window and
* goes on until its mean moves less than 0.1 mV from the window before, up to a longest
* record. A record that never settles prints its last mean as unsettled and no figure, so
* its row fails.
.control
set num_threads=1
save v(out)
let step = 1/(20*ripple_hz_cs)
let window = 2e-3
let tolerance = 0.1e-3

foreach code 01 00
  if $code = 01
    set first_end = 9e-3
    set last_end = 31e-3
  else
    alter vtrim0 dc = 0
    set first_end = 15e-3
    set last_end = 51e-3
  end

  op
  let quiet = v(out)
  set quiet_volts = "$&quiet"

  * vectors made before the transient would stay in the operating point's plot
  delete all
  stop when time > $first_end
  tran $&step $last_end 0 $&step
  let window_end = $first_end
  let last_end = $last_end
  let settled = 0
  while settled = 0
    let early_begin = window_end - 2*window
    let early_end = window_end - window
    meas tran out_early avg v(out) from=$&early_begin to=$&early_end
    meas tran out_mean avg v(out) from=$&early_end to=$&window_end
    let drift = out_mean - out_early
    if abs(drift) < tolerance
      let settled = 1
    else
      if window_end >= last_end - window/2
        break
      end
      let window_end = window_end + window
      delete all
      stop when time > $&window_end
      resume
    end
  end
  delete all

  let record_ms = 1000*window_end
  let ripple_mv = 1000*(out_mean - $quiet_volts)
  let drift_mv = 1000*drift
  if $code = 01
    let switching_record_ms = record_ms
    let switching_drift_mv = drift_mv
    print switching_record_ms switching_drift_mv
    if settled = 1
      let switching_ripple_mv = ripple_mv
      print switching_ripple_mv
    else
      let switching_ripple_unsettled_mv = ripple_mv
      print switching_ripple_unsettled_mv
    end
  else
    let switching_record_code00_ms = record_ms
    let switching_drift_code00_mv = drift_mv
    print switching_record_code00_ms switching_drift_code00_mv
    if settled = 1
      let switching_ripple_code00_mv = ripple_mv
      print switching_ripple_code00_mv
    else
      let switching_ripple_code00_unsettled_mv = ripple_mv
      print switching_ripple_code00_unsettled_mv
    end
  end
end
.endc
.end
