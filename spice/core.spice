* punlow amplifier core: the block that is drawn

* IABN is the first-stage output: the class-AB sink current leaves the floating pair there
.subckt core VDD VSS IN VREF OUT ITAIL IABP IABN IREFP IREFN IREP EN ENB PRESET PRESETB TRIM0 TRIM1
xpair VSS ITAIL VREF FG IABN input_pair
xout VDD VSS IABN OUT IABP IREFP IREFN EN ENB output_stage
xadapt VSS FG OUT VREF IREP TRIM0 TRIM1 adaptation_pair
xpreset VDD VSS FG OUT VREF PRESET PRESETB preset_switch
xcaps IN FG OUT VSS cap_array
.ends core
