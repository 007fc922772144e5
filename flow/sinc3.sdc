# ------------------------------------------------------------------------------
# sinc3.sdc  --  sinc3 decimator timing constraints
# ------------------------------------------------------------------------------

# Clock, fast mode
create_clock -name clk -period 50 [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# DIN leaves the DAC latch a few ns after the falling edge and is taken on the rising one.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports din]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports din]

# Ports from and to registers on clk
# The budgets count from the clock port, so the flow pads the inputs' hold
# paths for the latency of the clock tree.
set_input_delay -clock clk -max 10.0 [get_ports {ratio rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {ratio rst_n}]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
