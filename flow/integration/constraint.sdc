# -----------------------------------------------------------------------------
# constraint.sdc  Clock and port timing of the integration wrapper
# -----------------------------------------------------------------------------
current_design bidrom_wrapper

# Clock
# One cycle from the address and enable registers through the macro to the
# output registers. At ss the macro's slowest access is about 21 ns and its
# enable to valid about 32 ns, so 40 ns leaves room for the registers.
set clk_period   40.0
set port_delay    2.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Ports
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  -clock clk $port_delay $data_inputs
set_output_delay -clock clk $port_delay [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.013 [all_outputs]
