current_design decimator

set clk_period 200.0
create_clock -name clk -period $clk_period [get_ports clk]

# hold compares one edge with itself, so it gets no jitter
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DA changes just after the rising edge and is taken on the falling one, and DB
# the reverse. 20 ns covers the comparator, its latch and the level shifter.
set_input_delay -clock clk -max 20 [get_ports da]
set_input_delay -clock clk -min 0 [get_ports da]
set_input_delay -clock clk -clock_fall -max 20 [get_ports db]
set_input_delay -clock clk -clock_fall -min 0 [get_ports db]

set_input_delay -clock clk -max 20 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

set_output_delay -clock clk -max 20 [get_ports {word[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {word[*] valid}]
set_load 0.01 [all_outputs]

# 5% derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
