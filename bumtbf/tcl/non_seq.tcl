# write_sdf writes no non-sequential checks, so their arcs are printed for emit to add, and
# printed again after read_sdf with the reader's values and whether it annotated them
proc bumtbf_non_seq {} {
  set scene [sta::cmd_scene]
  foreach instance [sta::network_leaf_instances] {
    set cell [get_name [get_property $instance liberty_cell]]
    foreach edge [join [get_timing_edges -of_objects $instance]] {
      if {![regexp {non-sequential (setup|hold)$} [get_full_name $edge] -> role]} {
        continue
      }
      set from [get_property [get_property $edge from_pin] lib_pin_name]
      set to [get_property [get_property $edge to_pin] lib_pin_name]
      foreach arc [$edge timing_arcs] {
        set sense [expr {[$arc to_edge] == "^" ? "rise" : "fall"}]
        set annotated [expr {[$edge delay_annotated $arc $scene min]\
                             && [$edge delay_annotated $arc $scene max]}]
        puts "bumtbf non_seq $role [$arc from_edge] $from [$arc to_edge] $to\
              [get_property $edge delay_min_$sense] [get_property $edge delay_max_$sense]\
              $annotated $cell [bumtbf_levels $instance]"
      }
    }
  }
}
