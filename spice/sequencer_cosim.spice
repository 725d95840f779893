* vddd gives the bridges' logic level, since their thresholds and output levels are parameters and not nodes
.subckt sequencer_cosim EN CLK POR SUPPLY_GOOD BIAS_EN OUT_EN PRESET PRESET_OUT HOLD READY BOOST BOOST_FULL VDDD VSS vddd=1.8

* inputs
ainput [%vd(EN VSS) %vd(CLK VSS) %vd(POR VSS) %vd(SUPPLY_GOOD VSS)] [en_bit clk_bit por_bit supply_good_bit] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* sequencer, vector bits most significant first
asequencer [supply_good_bit por_bit en_bit clk_bit] [hold_n_bit preset_out_bit boost_full_bit out_en_bit boost_bit ready_bit preset_n_bit bias_en_bit] verilated_sequencer
.model verilated_sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=400p

* d_cosim leaves every output at zero until its first step after the operating point,
* so preset and hold come out active low and are inverted here to be asserted from time zero
apreset preset_n_bit preset_bit preset_inverter
ahold hold_n_bit hold_bit preset_inverter
.model preset_inverter d_inverter rise_delay=100p fall_delay=100p

* outputs
aoutput [bias_en_bit out_en_bit preset_bit preset_out_bit hold_bit ready_bit boost_bit boost_full_bit] [%vd(BIAS_EN VSS) %vd(OUT_EN VSS) %vd(PRESET VSS) %vd(PRESET_OUT VSS) %vd(HOLD VSS) %vd(READY VSS) %vd(BOOST VSS) %vd(BOOST_FULL VSS)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

.ends
