punlow stability: loop gain with gain-10 feedback and with the preset closed
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.inc
.include load.inc
.param vdd=1.8 preset_on=0
vin in_source 0 {vdd/2}
rin in_source in 1k

* core cells wired as in the core, with the loop broken at OUT between the output stage and the feedback network
xbias vdd 0 en enb itail iabp iabn irefp irefn irep bias
xpair 0 itail vref fg iabn input_pair
xout vdd 0 iabn out iabp irefp irefn en enb output_stage
xadapt 0 fg feedback vref irep trim0 trim1 adaptation_pair
xpreset vdd 0 fg feedback vref preset presetb preset_switch
xcaps in fg feedback 0 cap_array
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
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac crossover_deg find loop_deg at=crossover_hz
  let margin = 180 + crossover_deg
  if $closed = 0
    let phase_margin_deg = margin
    print phase_margin_deg crossover_hz
  else
    let preset_phase_margin_deg = margin
    print preset_phase_margin_deg crossover_hz
  end
end
.endc
.end
