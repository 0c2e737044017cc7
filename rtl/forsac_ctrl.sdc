# forsac_ctrl timing constraints

# 56 MHz master clock
set clk_period 17.857
set half_period [expr {$clk_period / 2}]
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The flow sets ::clock_tree_built before it reads this file again after the tree is built, so the
# clock is then timed through the real tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# loads and drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DEC
# The comparator decides within 7 ns of the CMP_CLK rise, which follows the CLK rise, and the
# analog top's buffer adds up to 1 ns. DEC is sampled on the rising edge after the evaluation.
set_input_delay -clock clk -max 8.0 [get_ports dec]
set_input_delay -clock clk -min 0.3 [get_ports dec]

# OC_EN and RST_N
# Both come from the SoC on the same clock, with half a period for its own path. RST_N is the
# asynchronous reset of the release synchroniser and keeps its recovery and removal checks.
set_input_delay -clock clk -max $half_period [get_ports {oc_en rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {oc_en rst_n}]

# outputs
# Every output must settle within 3 ns of the edge that launches it, because the DAC gets 14 ns of
# the 17.86 ns cycle. Some controls are launched on the falling edge, so each output is held to the
# next edge of either kind.
set settle 3.0
set_output_delay -clock clk -max [expr {$half_period - $settle}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$half_period - $settle}] [all_outputs]
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 [all_outputs]
