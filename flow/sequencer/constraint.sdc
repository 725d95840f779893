current_design sequencer

set period 30517.578
set clear_inputs [get_ports -quiet {en por}]
set outputs [all_outputs]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 $outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# asynchronous clear
set_input_delay -clock clk 0 $clear_inputs
# removal is not checked because a release may land on either side of an edge, and every flop but the synchroniser's first stage holds its reset value on that edge
set_false_path -hold -from $clear_inputs

# supply_good is asynchronous and reaches only the flop that samples it
set_false_path -from [get_ports supply_good]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
