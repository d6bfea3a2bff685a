# lna_cal at the 10 MHz calibration clock
current_design lna_cal

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The comparator answers about 20 ns after the cmp_clk register switches, so cmp counts as a
# synchronous input with a generous budget.
set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n reaches only the reset synchroniser, which absorbs a release at any moment, so its delay is
# bounded for recovery and its removal check dropped.
set_input_delay -clock clk -max 0.0 [get_ports rst_n]
set_max_delay [expr {0.2 * $period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
