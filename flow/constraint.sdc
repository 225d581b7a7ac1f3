current_design array_logic

# CLOCK
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# INPUTS
# The discriminators switch at any time, so hit and peak get the full range of a
# comparator edge against the clock, from just after one edge to well into the cycle.
set inputs [get_ports {rst_n hit[*] peak[*]}]
set_input_delay -max 30.0 -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs
set_input_transition 0.5 $inputs

# CONFIGURATION INPUTS
# The tester changes cfg_enable and cfg_data within 20 ns after the falling edge of clk.
set config_inputs [get_ports {cfg_enable cfg_data}]
set_input_delay -max 20.0 -clock clk -clock_fall $config_inputs
set_input_delay -min 0.0 -clock clk -clock_fall $config_inputs
set_input_transition 0.5 $config_inputs

# OUTPUTS
set outputs [get_ports {accept[*] pileup[*] trim[*] mode[*]}]
set_output_delay -max 30.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 [all_outputs]

# The tester reads cfg_readback at the falling edge of clk, when it drives the next bit.
set_output_delay -max 5.0 -clock clk -clock_fall [get_ports cfg_readback]
set_output_delay -min 0.0 -clock clk -clock_fall [get_ports cfg_readback]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
