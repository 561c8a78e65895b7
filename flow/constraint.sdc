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

# Quantiser codes, MODE and enable, launched on the rising edge and sampled on the falling edge
set_input_delay -clock clk -max 2.0 [get_ports {di[*] dq[*] mode[*] en}]
set_input_delay -clock clk -min 0.5 [get_ports {di[*] dq[*] mode[*] en}]

# Outputs launched on the falling edge, taken by the drivers' registers on the next rising edge
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Comparator clock
# CMPCLK rises on a falling edge and stays high for two periods of a seven-cycle decision. The
# generated clock takes its latency from the clock tree and the CMPCLK register, so COMP's arrival
# moves with them.
create_generated_clock -name cmpclk -source [get_ports clk] -edges {2 6 16} [get_ports cmpclk]

# Comparator decision after the rise of CMPCLK, ss_hot with margin (its bench: 5.72 ns)
set comparator_decision 6.0

# COMP is taken at the second falling edge after CMPCLK rises, so its setup gets two periods. The
# comparator resets once CMPCLK falls, which the hold check takes as at once.
set_input_delay -clock cmpclk -max $comparator_decision [get_ports comp]
set_input_delay -clock cmpclk -clock_fall -min 0.0 -add_delay [get_ports comp]
set_multicycle_path -setup 2 -rise_from [get_clocks cmpclk] -to [get_clocks clk]

# Reset
# RST_N's release is taken by the reset synchroniser, whose first flop may go metastable by design,
# and RST_N reaches no other register. The synchronised resets are timed as recovery and removal
# against each register's own clock.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
