por measurement on ideal waveforms where POR is never released on the slow ramp
.csparam low_na=1.5 high_na=0.8
.csparam supply_final=1.8
vdd vdd 0 pwl(0 0 1m 0)
vpor por 0 pwl(0 0 1m 0)
isink vdd 0 pwl(0 0 1m 0)

.control
set num_threads=1
set hold_end = 70m

* POR follows the supply all the way up and down
alter @vdd[pwl] = [ 0 0 50m 1.8 70m 1.8 570m 0 ]
alter @vpor[pwl] = [ 0 0 50m 1.8 70m 1.8 570m 0 ]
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
.endc

.include ../../benches/por_measure.inc
.end
