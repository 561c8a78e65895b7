# Controller timing at 100 MHz

current_design wadq_ctrl

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Quantiser codes and enable, launched on the rising edge and sampled on the falling edge
set_input_delay -clock clk -max 2.0 [get_ports {di[*] dq[*] en}]
set_input_delay -clock clk -min 0.5 [get_ports {di[*] dq[*] en}]

# Comparator decision, started by CMPCLK from a falling edge and sampled at the next one
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports comp]

# Outputs launched on the falling edge, taken by the drivers' registers on the next rising edge
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The reset is asynchronous and its release is not synchronised, because the cycle reference leaves
# reset on the edge after RST_N rises. Its arrival at every flop is bounded and its hold check removed.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
