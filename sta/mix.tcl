# a mapped design on the kit's library and ours, read together
set_cmd_units -time ns -capacitance pF

# OpenSTA links an instance to the first library read that holds its cell name,
# but takes the timing from the last one read. The kit is read first and ours
# last, so every instance is timed from ours, and replace_cell then links it to ours too.
foreach path $env(LIBERTY_FILES) {
  read_liberty $path
}
read_verilog $env(MAPPED)
link_design $env(TOP)
read_sdc $env(SDC)

if {[get_libs -quiet $env(OWN_LIBRARY)] ne ""} {
  foreach instance [get_cells -hierarchical *] {
    set name [get_name [get_lib_cells -of_objects $instance]]
    set own [get_lib_cells -quiet $env(OWN_LIBRARY)/$name]
    if {$own ne ""} {
      replace_cell $instance $own
    }
  }
}

foreach library [get_libs *] {
  puts "library [get_name $library] [get_property $library filename]"
}

set registers {}
foreach instance [all_registers -cells] {
  lappend registers [get_full_name $instance]
}
foreach instance [get_cells -hierarchical *] {
  set name [get_full_name $instance]
  set cell [get_lib_cells -of_objects $instance]
  set register [expr {[lsearch -exact $registers $name] >= 0}]
  puts "instance $name $register [get_full_name $cell] [get_property $cell filename]"
}

# Every arc of every instance, as timed: delays, setup and hold
foreach instance [get_cells -hierarchical *] {
  foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
    if {![regexp {^\S+/(\S+) -> \S+/(\S+) (.+)$} [get_property $edge full_name] -> from to role]} {
      error "timing edge '[get_property $edge full_name]' does not read"
    }
    set delays {}
    foreach property {delay_max_rise delay_max_fall delay_min_rise delay_min_fall} {
      lappend delays [get_property $edge $property]
    }
    # xor2 and xnor2 have one arc of each sense between the same pins
    if {$role eq "combinational"} {
      append role " [get_property $edge sense]"
    }
    puts "arc [get_full_name $instance] $from $to [string map {{ } _} $role] [join $delays { }]"
  }
}
puts "end"
