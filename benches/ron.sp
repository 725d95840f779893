punlow ron: on-resistance of the closed preset switch across the output range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
* the switch is drawn inside the core, whose ports do not reach it, so its schematic comes
* from the core netlist that make writes; a capacitance-only extraction has the same DC resistance
.include ../build/xschem/core.spice
.include fixture.inc
.param vdd=1.62 span={vdd/2-0.15}

* FG swept over the output range, OUT held 10 mV above it
vsweep sweep 0 0
bfg fg 0 v={vdd/2}+{span}*v(sweep)
vstep out fg 10m
xswitch vdd 0 fg out vref preset presetb preset presetb presetb preset preset_switch
vpreset preset_source 0 {vdd}
rpreset preset_source seq_preset 1k
xpr seq_preset 0 0 vddd vddd preset sky130_fd_sc_hd__buf_1
xprb seq_preset 0 0 vddd vddd presetb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vstep)
dc vsweep -1 1 10m
let ron_kohm = 10m/abs(i(vstep))/1000
meas dc ron_max_kohm max ron_kohm
meas dc ron_mid_kohm find ron_kohm at=0
print ron_max_kohm ron_mid_kohm
.endc
.end
