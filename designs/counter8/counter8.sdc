create_clock -name clk -period 5 [get_ports clk]
set_input_transition 0.1 [get_ports clk]
set_input_transition 0.1 [get_ports reset_b]
set_input_transition 0.1 [get_ports enable]
set_load 0.005 [all_outputs]

# An ideal clock reaches the flops with zero slew and without the clock gate's delay, so we propagate it
# from the port's 0.1 ns ramp, the path bench's own. The clock transition is the same ramp.
set_propagated_clock [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]
