Punlow power-on clear: release and reassert thresholds, static supply current, glitches on supply ramps, brown-outs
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

* the nodes carry picoamperes: with the default tolerances POR stays asserted after a 10 us ramp at ss_cold
.option abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
save v(vdd) v(por) i(vdd)

* thresholds: 50 ms up, held to 70 ms, 500 ms down, slow against the cell's picoampere nodes
set hold_end = 70m
alter @vdd[pwl] = [ 0 0 50m $&supply_final 70m $&supply_final 570m 0 ]
tran 50u 570m
set slow_plot = $curplot

* static current, released, at 1.62 V and at 1.98 V
alter @vdd[pwl] = [ 0 0 1m 1.62 60m 1.62 61m 1.98 120m 1.98 ]
tran 50u 120m
set current_plot = $curplot

* static current, asserted
alter @vdd[pwl] = [ 0 0 1m 1.0 60m 1.0 ]
tran 50u 60m
set asserted_plot = $curplot

* power-up ramps of 10 us, 1 ms and 10 ms
set ramp_plots = ( )
foreach ramp 10u 1m 10m
  alter @vdd[pwl] = [ 0 0 $ramp $&supply_final 100m $&supply_final ]
  tran 10u 100m
  set ramp_plots = ( $ramp_plots $curplot )
end

* power cycle: up in 10 ms, down in 1 ms, 10 ms off, up again in 10 ms
set cycle_start = 51m
alter @vdd[pwl] = [ 0 0 10m $&supply_final 40m $&supply_final 41m 0 51m 0 61m $&supply_final 100m $&supply_final ]
tran 10u 100m
set cycle_plot = $curplot

* brown-outs: settled and released, down to each floor, held 1 ms, back up in 1 ms
set brownout_start = 100m
set brownout_hold = 1m
set brownout_return = 1m
set brownout_plots = ( )
set brownout_falls = ( )
set brownout_floors = ( )
foreach floor 1.0 1.3
  foreach fall 10u 1m 50m 500m
    let fall_end = $brownout_start + $fall
    let hold_end = fall_end + $brownout_hold
    let back = hold_end + $brownout_return
    let run_end = back + 25m
    alter @vdd[pwl] = [ 0 0 1m $&supply_final $brownout_start $&supply_final $&fall_end $floor $&hold_end $floor $&back $&supply_final $&run_end $&supply_final ]
    tran 10u $&run_end
    set brownout_plots = ( $brownout_plots $curplot )
    set brownout_falls = ( $brownout_falls $fall )
    set brownout_floors = ( $brownout_floors $floor )
  end
end
.endc

.include por_measure.inc
.end
