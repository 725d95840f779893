* sequencer outputs held at their values after wake, fed like a cell output

vbias_en bias_en_source 0 {vdd*bias_on}
rbias_en bias_en_source seq_bias_en 1k
vout_en out_en_source 0 {vdd*bias_on}
rout_en out_en_source seq_out_en 1k
vpreset preset_source 0 {vdd*preset_on}
rpreset preset_source seq_preset 1k
vpreset_out preset_out_source 0 {vdd*bias_on*preset_on}
rpreset_out preset_out_source seq_preset_out 1k
vhold hold_source 0 {vdd*(1-bias_on*preset_on)}
rhold hold_source seq_hold 1k
vready ready_source 0 {vdd*bias_on*(1-preset_on)}
rready ready_source seq_ready 1k
vboost boost_source 0 0
rboost boost_source seq_boost 1k
vboost_full boost_full_source 0 0
rboost_full boost_full_source seq_boost_full 1k
cready ready 0 5f
xdut vdd 0 vddd in vref out ready trim0 trim1 seq_bias_en seq_out_en seq_preset seq_preset_out seq_hold seq_ready seq_boost seq_boost_full seq_por seq_supply_good punlow
* the sequencer's input that POR drives
cpor seq_por 0 2f
