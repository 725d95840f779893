* whole circuit on one regulator rail (VDD, with VDDD following it), EN tied high, the wake
* sequencer co-simulated, and a copy of the bias and the supply monitor whose static trips the
* deck finds by dc sweeps of its own supply; the deck that includes it drives VDD

* the reference and IN follow mid-supply, code 01; EN is tied to the logic supply, CLK runs on
evref vref_source 0 vdd 0 0.5
rref vref_source vref 1k
ein in_source 0 vdd 0 0.5
rin in_source in 1k
rtrim0 vdd trim0 1k
rtrim1 0 trim1 1k
een en_source 0 vddd 0 1
ren en_source en 1k
vclk clk_source 0 pulse(0 {vdd} 10u 1n 1n {0.5/32768-1n} {1/32768})
rclk clk_source clk 1k

.include ../spice/sequencer_cosim.spice
xsequencer en clk seq_por seq_supply_good seq_bias_en seq_out_en seq_preset seq_preset_out seq_hold seq_ready seq_boost seq_boost_full vddd 0 sequencer_cosim vddd={vdd}
xdut vdd 0 vddd in vref out ready trim0 trim1 seq_bias_en seq_out_en seq_preset seq_preset_out seq_hold seq_ready seq_boost seq_boost_full seq_por seq_supply_good punlow
cready ready 0 5f

* the monitor's trips: a copy of the bias and the monitor whose supply the deck sweeps in dc,
* down for the falling trip and up for the rising one, with the bias's other outputs into fixed
* loads near their operating points; unpowered in the transient
vprobe probe 0 0
eprobe_en probe_en 0 probe 0 1
vprobe_enb probe_enb 0 0
xprobe_bias probe 0 probe_en probe_enb probe_tail probe_abp probe_abn probe_refp probe_refn probe_rep probe_imon bias
vprobe_tail probe_tail 0 0.9
vprobe_abp probe_abp 0 0.5
vprobe_abn probe_abn 0 1.0
vprobe_refp probe_refp 0 1.0
vprobe_refn probe_refn 0 0.9
vprobe_rep probe_rep 0 0.5
xprobe_monitor probe 0 probe_enb probe_imon probe_good supply_monitor

