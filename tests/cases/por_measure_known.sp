por measurement on ideal waveforms with known thresholds, currents and one glitch
.csparam low_na=1.5 high_na=0.8
.csparam supply_final=1.8
vdd vdd 0 pwl(0 0 1m 0)
vpor por 0 pwl(0 0 1m 0)
isink vdd 0 pwl(0 0 1m 0)

.control
set num_threads=1
set hold_end = 70m

* released at 1.30 V on the way up, asserted again at 1.15 V on the way down
alter @vdd[pwl] = [ 0 0 50m 1.8 70m 1.8 570m 0 ]
alter @vpor[pwl] = [ 0 0 36.1111m 1.3 36.1211m 0 250.5556m 0 250.5656m 1.15 570m 0 ]
tran 50u 570m
set slow_plot = $curplot

* released, drawing 1.5 nA at 1.62 V and 0.8 nA at 1.98 V
alter @vdd[pwl] = [ 0 0 1m 1.62 60m 1.62 61m 1.98 120m 1.98 ]
alter @vpor[pwl] = [ 0 0 120m 0 ]
let low_a = low_na*1e-9
let high_a = high_na*1e-9
alter @isink[pwl] = [ 0 0 1m $&low_a 60.5m $&low_a 60.6m $&high_a 120m $&high_a ]
tran 50u 120m
set current_plot = $curplot

* asserted at 1.0 V, drawing 0.3 nA
alter @vdd[pwl] = [ 0 0 1m 1.0 60m 1.0 ]
alter @vpor[pwl] = [ 0 0 1m 1.0 60m 1.0 ]
alter @isink[pwl] = [ 0 0 1m 0.3n 60m 0.3n ]
tran 50u 60m
set asserted_plot = $curplot

* a clean 1 ms ramp, then one whose POR dips to half of VDD and back before its release
set ramp_plots = ( )
alter @isink[pwl] = [ 0 0 100m 0 ]
alter @vdd[pwl] = [ 0 0 1m 1.8 100m 1.8 ]
alter @vpor[pwl] = [ 0 0 0.7778m 1.4 0.7878m 0 100m 0 ]
tran 10u 100m
set ramp_plots = ( $ramp_plots $curplot )
alter @vpor[pwl] = [ 0 0 0.6111m 1.1 0.6211m 0.559 0.7m 0.63 0.71m 1.278 0.7778m 1.4 0.7878m 0 100m 0 ]
tran 10u 100m
set ramp_plots = ( $ramp_plots $curplot )

* a clean power cycle: released at 1.4 V, off from 41 ms, up again from 51 ms and released at 1.4 V
set cycle_start = 51m
alter @vdd[pwl] = [ 0 0 10m 1.8 40m 1.8 41m 0 51m 0 61m 1.8 100m 1.8 ]
alter @vpor[pwl] = [ 0 0 7.778m 1.4 7.788m 0 51m 0 58.778m 1.4 58.788m 0 100m 0 ]
tran 10u 100m
set cycle_plot = $curplot

* brown-outs from 10 ms: asserted 11.875 us after the 1.15 V crossing, asserted 387.5 us after it
* but 100 us late, never asserted, and asserted but never released
set brownout_start = 10m
set brownout_hold = 1m
set brownout_return = 1m
set brownout_plots = ( )
set brownout_falls = ( )
set brownout_floors = ( )
alter @vdd[pwl] = [ 0 0 1m 1.8 10m 1.8 10.01m 1.0 11.01m 1.0 12.01m 1.8 40m 1.8 ]
alter @vpor[pwl] = [ 0 0 10.02m 0 10.021m 1.0 12m 1.0 13m 0 40m 0 ]
tran 10u 40m
set early_plot = $curplot
alter @vdd[pwl] = [ 0 0 1m 1.8 10m 1.8 11m 1.0 12m 1.0 13m 1.8 40m 1.8 ]
alter @vpor[pwl] = [ 0 0 10.8125m 0 11.2m 0 11.201m 1.0 12.5m 1.0 14m 0 40m 0 ]
tran 10u 40m
set late_plot = $curplot
set brownout_plots = ( $early_plot $late_plot )
set brownout_falls = ( 10u 1m )
set brownout_floors = ( 1.0 1.0 )
alter @vdd[pwl] = [ 0 0 1m 1.8 10m 1.8 10.01m 1.3 11.01m 1.3 12.01m 1.8 40m 1.8 ]
alter @vpor[pwl] = [ 0 0 40m 0 ]
tran 10u 40m
set brownout_plots = ( $brownout_plots $curplot )
set brownout_falls = ( $brownout_falls 10u )
set brownout_floors = ( $brownout_floors 1.3 )
alter @vdd[pwl] = [ 0 0 1m 1.8 10m 1.8 10.01m 1.0 11.01m 1.0 12.01m 1.8 40m 1.8 ]
alter @vpor[pwl] = [ 0 0 10.02m 0 10.021m 1.0 40m 1.8 ]
tran 10u 40m
set brownout_plots = ( $brownout_plots $curplot )
set brownout_falls = ( $brownout_falls 10u )
set brownout_floors = ( $brownout_floors 1.0 )
.endc

.include ../../benches/por_measure.inc
.end
