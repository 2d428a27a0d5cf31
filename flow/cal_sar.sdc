current_design cal_sar

# 16/3 MHz
create_clock -name clk -period 187.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit buffers on every side
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk en pd lo_sense decision}]
set_load 0.01 [all_outputs]

# the comparator latches on the rising edge of strobe, and the decision is
# sampled on the falling edge half a period later
set_input_delay -clock clk -max 75.0 [get_ports decision]
set_input_delay -clock clk -min 0.0 [get_ports decision]

# en clears the reset synchroniser at once and is released through it, as pd
# does during a search, and lo_sense enters a three-flop synchroniser, so none
# of them has a clock
set_false_path -from [get_ports {en pd lo_sense}]

# trim, busy and done hold for whole bits, and the analog side waits clocks for them.
# strobe is clk gated by the decision window, so it is timed as a clock only
set_output_delay -clock clk -max 37.5 [get_ports {trim[*] busy done}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*] busy done}]
