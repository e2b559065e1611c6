# ============================================================================
# sshc_seq.sdc   sequencer constraints, 2 MHz gated clock
# ============================================================================
create_clock -name clk -period 500 [get_ports CLK]

# event flops
# COND's fall and RESTART's rise clock their own event flops. Their crossings into
# the clk domain go through the start synchroniser, so both directions are cut.
create_clock -name cond    -period 500 [get_ports COND]
create_clock -name restart -period 500 [get_ports RESTART]
set_false_path -from [get_clocks clk]     -to [get_clocks {cond restart}]
set_false_path -from [get_clocks {cond restart}] -to [get_clocks clk]

# inputs and outputs
# POL and RANGE settle long before the clock that samples them; EN and VDDL_OK are resets.
set data_inputs [get_ports {POL RANGE}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay  -clock clk -max 100 $data_inputs
set_input_delay  -clock clk -min 0   $data_inputs
# They are sampled two clocks after the crossing that can move them, so no hold check applies.
set_false_path -hold -from $data_inputs
set_false_path -from [get_ports {EN VDDL_OK}]
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0   [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
