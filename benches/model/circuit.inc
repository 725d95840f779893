* core and bias as joined in the top level, controls held as after a wake at code 01
* IN reaches the core's input node inf straight or through the input filter, joined by the deck

vdd vdd 0 {vdd}
vref vref_source 0 {vdd/2}
rref vref_source vref 1k
vin in_source 0 dc {vdd/2} sin({vdd/2} {tone_amplitude} 1k 0 0 0)
rin in_source in 1k
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k
vpreset preset_source 0 0
rpreset preset_source preset 1k
vpresetb presetb_source 0 {vdd}
rpresetb presetb_source presetb 1k
vboost boost_source 0 0
rboost boost_source boost 1k
rboost_full boost_source boost_full 1k
vtrim0 trim0_source 0 {vdd}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k

* in the top level's order, so a mismatch sample draws the same devices as in the benches
xcore vdd 0 inf vref out outf itail iabp iabn irefp irefn irep en enb enb preset presetb preset presetb presetb preset trim0 trim1 boost boost_full core
xbias vdd 0 en enb itail iabp iabn irefp irefn irep 0 bias

* load
vmid mid 0 {vdd/2}
cload out 0 5p
rload out mid 1meg
