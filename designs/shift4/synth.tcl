# shift4 onto one corner's library
yosys read_verilog $::env(VERILOG)
yosys hierarchy -check -top $::env(TOP)
yosys proc
yosys flatten
yosys opt
yosys techmap
yosys opt

# shift4 has no logic, so abc is not run.
yosys dfflibmap -liberty $::env(LIBERTY)
yosys opt_clean
yosys stat -liberty $::env(LIBERTY)
# write_verilog renames auto-named cells on output only, so name them first to match the JSON
yosys rename -enumerate
yosys write_verilog -noattr $::env(MAPPED)
yosys write_json $::env(MAPPED_JSON)
