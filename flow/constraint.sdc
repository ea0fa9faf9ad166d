# Timing constraints of snip_ctrl at the 20 MHz pump clock

current_design snip_ctrl

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The comparator latch settles about 20 ns before the rising edge, so 30 ns of
# the period goes to the outside path. en and reg are static in use and get the
# same budget. The minimum of zero keeps a real hold check on every input.
set inputs [get_ports {en regulate above}]
set_input_delay -clock clk -max 30.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# run is taken by the clock generator's gate in the dead time before the next edge
set_output_delay -clock clk -max 5.0 [get_ports run]
set_output_delay -clock clk -min 0.0 [get_ports run]
set_load 0.01 [get_ports run]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
