* punlow top level: core, bias and the interface to the wake sequencer

.include core.spice

* VDDD feeds the sequencer's standard cells, so VDD carries the analog current alone
.subckt punlow VDD VSS VDDD IN VREF OUT READY TRIM0 TRIM1 SEQ_BIAS_EN SEQ_PRESET SEQ_READY SEQ_BOOST SEQ_POR
xcore VDD VSS IN VREF OUT OUT ITAIL IABP IABN IREFP IREFN IREP EN ENB PRESET PRESETB TRIM0 TRIM1 BOOST core
xbias VDD VSS EN ENB ITAIL IABP IABN IREFP IREFN IREP bias
xpor VDD VSS SEQ_POR por

* interface buffers
xen SEQ_BIAS_EN VSS VSS VDDD VDDD EN sky130_fd_sc_hd__buf_1
xenb SEQ_BIAS_EN VSS VSS VDDD VDDD ENB sky130_fd_sc_hd__inv_1
xpreset SEQ_PRESET VSS VSS VDDD VDDD PRESET sky130_fd_sc_hd__buf_1
xpresetb SEQ_PRESET VSS VSS VDDD VDDD PRESETB sky130_fd_sc_hd__inv_1
xboost SEQ_BOOST VSS VSS VDDD VDDD BOOST sky130_fd_sc_hd__buf_1
xready SEQ_READY VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_1
.ends punlow
