# -----------------------------------------------------------------------------
# constraint.sdc  Port timing of the standard-cell view
# -----------------------------------------------------------------------------
current_design bidrom

# Virtual clock
# The view has no register. The surrounding chip launches a and en and
# captures q on this clock, so every port path is timed against its edges.
set clk_period        20.0
set input_delay_max    5.0
set input_delay_min    0.0
set output_delay_max   5.0
set output_delay_min  -0.2

create_clock -name vclk -period $clk_period

# Port delays
# Period less both maximum delays leaves exactly 10 ns from a or en to q.
set_input_delay  -clock vclk -max $input_delay_max  [all_inputs]
set_input_delay  -clock vclk -min $input_delay_min  [all_inputs]
set_output_delay -clock vclk -max $output_delay_max [all_outputs]

# The capturing register's hold time (0.2 ns) enters as a negative minimum
# output delay. A plain 5 ns output delay would also serve for hold, and hold
# slack could then never fail.
set_output_delay -clock vclk -min $output_delay_min [all_outputs]

# Drive and load
# Inputs come from sg13g2_buf_1 as in the transistor benches. Each q drives
# an sg13g2_inv_1 (2.7 fF) through 10 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.013 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
