current_design crispvector_ctrl

# the rom's decode misses 1 ns and 2 ns at the slow corner with these port delays, and 2.5 ns by a few ps with
# some tables, so the block runs at 333 MHz, one period a state of the function bench
set clk_period 3.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
