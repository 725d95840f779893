* punlow top level: input filter, core, bias and the interface to the wake sequencer

.include core.spice

* VDDD feeds the sequencer's standard cells, so VDD carries the analog current alone
.subckt punlow VDD VSS VDDD IN VREF OUT READY TRIM0 TRIM1 SEQ_BIAS_EN SEQ_OUT_EN SEQ_PRESET SEQ_PRESET_OUT SEQ_HOLD SEQ_READY SEQ_BOOST SEQ_BOOST_FULL SEQ_POR SEQ_SUPPLY_GOOD
xcore VDD VSS INF VREF OUT OUT ITAIL IABP IABN IREFP IREFN IREP OEN OENB ENB PRESET PRESETB PRESET_OUT PRESET_OUTB HOLD HOLDB TRIM0 TRIM1 BOOST BOOST_FULL core
xbias VDD VSS EN ENB ITAIL IABP IABN IREFP IREFN IREP IMON bias
xpor VDD VSS SEQ_POR por
* brown-out while the bias runs: the monitor is fed from the bias, so a stopped bias reads low
xmonitor VDD VSS ENB IMON GOOD supply_monitor

* after the blocks above, so that a mismatch sample draws their devices in the same order as
* the model's block runs
xfilter IN INF VSS input_filter

* interface buffers; the output stage has an enable of its own, so that it stays in
* power-down while the bias starts, and OUT's pull-down follows the bias enable
xen SEQ_BIAS_EN VSS VSS VDDD VDDD EN sky130_fd_sc_hd__buf_1
xenb SEQ_BIAS_EN VSS VSS VDDD VDDD ENB sky130_fd_sc_hd__inv_1
xoen SEQ_OUT_EN VSS VSS VDDD VDDD OEN sky130_fd_sc_hd__buf_1
xoenb SEQ_OUT_EN VSS VSS VDDD VDDD OENB sky130_fd_sc_hd__inv_1
xpreset SEQ_PRESET VSS VSS VDDD VDDD PRESET sky130_fd_sc_hd__buf_1
xpresetb SEQ_PRESET VSS VSS VDDD VDDD PRESETB sky130_fd_sc_hd__inv_1
xpresetout SEQ_PRESET_OUT VSS VSS VDDD VDDD PRESET_OUT sky130_fd_sc_hd__buf_1
xpresetoutb SEQ_PRESET_OUT VSS VSS VDDD VDDD PRESET_OUTB sky130_fd_sc_hd__inv_1
xhold SEQ_HOLD VSS VSS VDDD VDDD HOLD sky130_fd_sc_hd__buf_1
xholdb SEQ_HOLD VSS VSS VDDD VDDD HOLDB sky130_fd_sc_hd__inv_1
xboost SEQ_BOOST VSS VSS VDDD VDDD BOOST sky130_fd_sc_hd__buf_1
xboostfull SEQ_BOOST_FULL VSS VSS VDDD VDDD BOOST_FULL sky130_fd_sc_hd__buf_1
* supply_good to the sequencer on the logic supply; READY is gated by it, so a brown-out takes
* READY low at once rather than on the clock edge that samples it
xgood GOOD VSS VSS VDDD VDDD SEQ_SUPPLY_GOOD sky130_fd_sc_hd__buf_1
xready SEQ_READY SEQ_SUPPLY_GOOD VSS VSS VDDD VDDD READY sky130_fd_sc_hd__and2_1
.ends punlow
