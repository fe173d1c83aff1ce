current_design sar_trim

set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator and pin buffers
set_input_delay $io_delay -clock clk [get_ports cmp]
set_output_delay $io_delay -clock clk [all_outputs]

# rst_n comes from the por with no phase relation to clk. Its path to every
# reset pin is bounded to half a period and its removal check is dropped,
# because the release can fall anywhere in the cycle.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
