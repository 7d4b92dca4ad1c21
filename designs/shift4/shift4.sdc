create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.1 [get_ports clk]
set_load 0.005 [get_ports q]

# An ideal clock reaches the flops with zero slew whatever the port's input
# transition, so we propagate it to give every CLK pin the 0.1 ns ramp of the bench.
set_propagated_clock [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]
