# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Set by the flow once the tree is built, and by the timing script.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ENVIRONMENT
set bus_inputs [get_ports {bus_a[*] bus_d[*] bus_we id[*]}]
set line_outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 $line_outputs

# BUS INPUTS
# The bus is driven from registers on the rising edge of CLK and settles
# within a quarter of the period.
set_input_delay -clock clk -max 250 $bus_inputs
set_input_delay -clock clk -min 1 $bus_inputs

# COMPARATOR
# CMPO follows the latch, which is strobed on the falling edge of CLK.
set_input_delay -clock clk -clock_fall -max 100 [get_ports cmpo]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmpo]

# RESET
# RST_N is asynchronous and only its release is synchronised on chip, so its
# paths keep a bound of half a period and no hold check.
set_max_delay 500 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# LINE OUTPUTS
# The outputs drive line inverters in the analog core, which must see the
# new level within a fifth of the period.
set_output_delay -clock clk -max 200 $line_outputs
set_output_delay -clock clk -min 0 $line_outputs
