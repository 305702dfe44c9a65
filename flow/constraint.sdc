current_design cal_ctrl

# CLOCK
# cal_clk is 10.24 MHz (97.66 ns). The logic is timed at 50 ns, so half the cycle is left for
# the comparator's latch ahead of comp and for the bridges into the analog cells.
set clk_period 50.0
create_clock -name cal_clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks cal_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The system must release rst_n in step with cal_clk. Its recovery and removal checks are
# timed here like the other inputs.
set inputs [get_ports {rst_n wake comp code_override code_in[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -max [expr 0.2 * $clk_period] -clock cal_clk $inputs
set_input_delay -min 1.0 -clock cal_clk $inputs

# OUTPUTS
set outputs [all_outputs]
set_load 0.02 $outputs
set_output_delay -max [expr 0.2 * $clk_period] -clock cal_clk $outputs
set_output_delay -min 0.0 -clock cal_clk $outputs
