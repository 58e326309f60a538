current_design fadc_test

set clk_period 7.8125

create_clock -name clk -period $clk_period [get_ports clk]

# BITSTREAM
# bs is launched by the loop's retiming flop on the falling edge.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports bs]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports bs]

# WINDOW PINS AND FLAGS
set_input_delay -clock clk [expr 0.2 * $clk_period] [get_ports {window_low[*] window_high[*]}]
set_output_delay -clock clk [expr 0.2 * $clk_period] [get_ports {done pass}]

# ASYNCHRONOUS INPUTS
# test only feeds the synchroniser. pd is released while the gated clock is
# stopped, and the synchroniser's second flop then holds a reset 0 at its D.
set_false_path -from [get_ports {pd test}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
