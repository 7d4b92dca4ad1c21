# counter8 onto one corner's library
yosys read_liberty -lib $::env(LIBERTY)
yosys read_verilog $::env(VERILOG)
yosys hierarchy -check -top $::env(TOP)
yosys proc
yosys flatten
yosys opt
yosys techmap
yosys opt

yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -liberty $::env(LIBERTY) -script {+strash;&get,-n;&fraig,-x;&put;dc2;dretime;strash;&get,-n;&dch,-f;&nf;&put}
yosys opt_clean
yosys stat -liberty $::env(LIBERTY)
# write_verilog renames auto-named cells on output only, so name them first to match the JSON
yosys rename -enumerate
yosys write_verilog -noattr $::env(MAPPED)
yosys write_json $::env(MAPPED_JSON)
