current_design silo_cal

# CLOCK
# The VCO runs at 32.768 kHz nominal and reaches about 58 kHz at code 1111 at ff, so the logic is
# timed at 100 kHz.
set period 10000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORTS
# The comparator is strobed by comp_clk from this block and decides within about 50 ns at ss, and
# POR_N is released asynchronously into its synchroniser. Both get a fifth of the period.
set inputs [list [get_ports comp_out] [get_ports por_n]]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Every input, the clock too, is taken as driven by a sky130_fd_sc_hd__buf_1, and every output drives
# one such buffer ahead of the analog blocks.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
