* punlow amplifier core: the block that is drawn

* IABN is the first-stage output: the class-AB sink current leaves the floating pair there.
* OUT is the output stage's drain and OUTF the feedback side (C2, pair, preset switch); the
* level above joins them, and the stability bench breaks the loop between them.
.subckt core VDD VSS IN VREF OUT OUTF ITAIL IABP IABN IREFP IREFN IREP EN ENB PULLDOWN PRESET PRESETB PRESET_OUT PRESET_OUTB HOLD HOLDB TRIM0 TRIM1 BOOST BOOST_FULL
xpair VSS ITAIL VREF FG IABN input_pair
xout VDD VSS IABN OUT IABP IREFP IREFN EN ENB PULLDOWN output_stage
xadapt VSS FG OUTF VREF IREP TRIM0 TRIM1 BOOST BOOST_FULL adaptation_pair
xpreset VDD VSS FG OUTF VREF PRESET PRESETB PRESET_OUT PRESET_OUTB HOLD HOLDB preset_switch
xcaps IN FG OUTF VSS cap_array
.ends core
