punlow stability: loop gain with gain-10 feedback and with the preset closed
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include fixture.inc
.include load.inc
.param vdd=1.8 preset_on=0
vin in_source 0 {vdd/2}
rin in_source in 1k
xfilter in inf 0 input_filter

* core with the loop broken between the output stage (out) and the feedback side (feedback)
xbias vdd 0 en enb itail iabp iabn irefp irefn irep 0 bias
xcore vdd 0 inf vref out feedback itail iabp iabn irefp irefn irep en enb preset presetb trim0 trim1 0 0 core
vinject feedback out dc 0 ac 1
iinject 0 out dc 0 ac 0

* enable and preset drivers, kit cells on their own supply
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source seq_bias_en 1k
vpreset preset_source 0 {vdd*preset_on}
rpreset preset_source seq_preset 1k
xen seq_bias_en 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
xenb seq_bias_en 0 0 vddd vddd enb sky130_fd_sc_hd__inv_1
xpr seq_preset 0 0 vddd vddd preset sky130_fd_sc_hd__buf_1
xprb seq_preset 0 0 vddd vddd presetb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set loop_plots = ( )
set margin_figures = ( phase_margin_deg preset_phase_margin_deg )
set crossover_figures = ( gain_crossover_hz preset_crossover_hz )

* loop gain by double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
foreach closed 0 1
  alterparam preset_on = $closed
  reset
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 50 100 100meg
  let tv = -v(out)/v(feedback)
  set voltage_plot = $curplot
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 50 100 100meg
  let ti = (1+i(vinject))/(-i(vinject))
  let tvc = {$voltage_plot}.tv
  let loop = (tvc*ti - 1)/(tvc + ti + 2)
  set loop_plots = ( $loop_plots $curplot )
end
.endc

.include loop_margin.inc
.end
