# bumtbf emit --sdf sets the BUMTBF_* variables and runs this once to write the SDF and
# once to read it back. It suppresses no message, because emit stops on every warning.

set step $env(BUMTBF_STEP)
set written_liberty $env(BUMTBF_WRITTEN_LIBERTY)
set kit_liberty $env(BUMTBF_KIT_LIBERTY)
set kit_library $env(BUMTBF_KIT_LIBRARY)
set netlist $env(BUMTBF_NETLIST)
set top $env(BUMTBF_TOP)
set sdc $env(BUMTBF_SDC)
set sdf $env(BUMTBF_SDF)
set digits $env(BUMTBF_DIGITS)

set sta_continue_on_error 0

# An instance is printed level by level, because get_full_name does not escape a divider
# inside an escaped name (r/a[0] of u1 gives u1/r/a[0]).
proc bumtbf_levels {instance} {
  set top_instance [sta::top_instance]
  set levels {}
  for {set level $instance} {$level ne $top_instance} {set level [$level parent]} {
    set levels [linsert $levels 0 [get_name $level]]
  }
  return [join $levels { }]
}
source [file join [file dirname [info script]] non_seq.tcl]

# Clear and preset arcs are left out of delay calculation by default, and write_sdf would
# then write them as zero.
set sta_preset_clear_arcs_enabled 1

# the written library first, so that the characterised cells link to it
read_liberty $written_liberty
read_liberty $kit_liberty
read_verilog $netlist
if {![link_design -no_black_boxes $top]} {
  error "$top cannot be linked"
}
read_sdc $sdc

# libraries and instances
foreach cell [get_lib_cells $kit_library/*] {
  puts "bumtbf kit_cell [get_name $cell]"
}
foreach instance [sta::network_leaf_instances] {
  set cell [get_property $instance liberty_cell]
  puts "bumtbf instance [get_name $cell] [get_name [get_property $cell library]]\
        [bumtbf_levels $instance]"
}

if {$step == "write"} {
  bumtbf_non_seq
  write_sdf -digits $digits -no_timestamp $sdf
} elseif {$step == "check"} {
  read_sdf $sdf
  bumtbf_non_seq
  puts "bumtbf section delay"
  report_annotated_delay -cell -report_annotated -report_unannotated -constant_arcs
  puts "bumtbf section check"
  report_annotated_check -report_annotated -report_unannotated -constant_arcs
} else {
  error "unknown step $step"
}
