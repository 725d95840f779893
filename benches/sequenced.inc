* whole circuit with the wake sequencer co-simulated: EN and CLK from the bench through 1 kohm;
* supply_good comes from the supply monitor through its buffer

.include ../spice/sequencer_cosim.spice
vclk clk_source 0 pulse(0 {vdd} 10u 1n 1n {0.5/32768-1n} {1/32768})
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 {en_time} 0 {en_time+1n} {vdd})
ren en_source en 1k
xsequencer en clk seq_por seq_supply_good seq_bias_en seq_out_en seq_preset seq_preset_out seq_hold seq_ready seq_boost seq_boost_full vddd 0 sequencer_cosim vddd={vdd}
xdut vdd 0 vddd in vref out ready trim0 trim1 seq_bias_en seq_out_en seq_preset seq_preset_out seq_hold seq_ready seq_boost seq_boost_full seq_por seq_supply_good punlow
cready ready 0 5f
