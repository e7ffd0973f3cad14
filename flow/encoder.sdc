current_design encoder

set clk_period 10.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# THERMOMETER INPUTS
# The RS latches change therm after the falling edge, once the comparators have
# decided, so therm is launched from that edge with the slowest decision time.
set_input_delay -clock clk -clock_fall -max 3.5 [get_ports {therm[*]}]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports {therm[*]}]

# CODE OUTPUTS
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# ASYNCHRONOUS RESET
# rst_n asserts without a clock and is released through the two-register synchroniser.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
