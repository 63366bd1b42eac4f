# ----------------------------------------------------------------------------------------------
# trimdec.sdc           virtual clock and port delays of the trim decoder
# ----------------------------------------------------------------------------------------------
# The decoder has no clock. Its trim word is static, set once at the production trim, so its
# paths are timed against a virtual clock of 50 ns, the period of the 20 MHz CLK: logic clocked
# by CLK that wrote TRIM could change it at most once a period. The word arrives within 20 %
# of the period and the tap selects are needed 20 % ahead of the next edge. The -min delays
# of 0 make the hold check the least decoder delay.
set clk_period 50.0
set io_max     [expr {0.2 * $clk_period}]

create_clock -name trim_clock -period $clk_period

# Ports
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.005 [all_outputs]
set_input_delay  -clock trim_clock -max $io_max [all_inputs]
set_input_delay  -clock trim_clock -min 0.0     [all_inputs]
set_output_delay -clock trim_clock -max $io_max [all_outputs]
set_output_delay -clock trim_clock -min 0.0     [all_outputs]
