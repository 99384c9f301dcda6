current_design selftest

set clk_period 10.0
set io_delay 2.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Every input, DEC and start too, is timed against clk, so the synchronisers'
# first stages and the enable pass-through are checked like any other path.
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# 5 percent on-chip variation at each corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
