# worst register-to-register path of a mapped design
set_cmd_units -time ns -capacitance pF

read_liberty $env(LIBERTY)
read_verilog $env(MAPPED)
link_design $env(TOP)
read_sdc $env(SDC)

# The worst path into each register data pin is listed, one per endpoint, and
# rageflop/paths/sta.py picks the latest arrival among them. The launching clock
# network is written out pin by pin, from the clock port through the clock gate.
report_checks -path_delay max \
    -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -group_path_count 1000 -endpoint_path_count 1 \
    -format full_clock_expanded -fields {slew cap input_pins} -digits 6
