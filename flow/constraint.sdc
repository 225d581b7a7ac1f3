current_design pileup

# CLOCK
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# INPUTS
# The discriminators switch at any time, so hit and peak get the full range of a
# comparator edge against the clock, from just after one edge to well into the cycle.
set inputs [all_inputs -no_clocks]
set_input_delay -max 30.0 -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs
set_input_transition 0.5 $inputs

# OUTPUTS
set_output_delay -max 30.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
