# ------------------------------------------------------------------------------
# unbuffered.tcl    resizer repair and clock tree left out
# ------------------------------------------------------------------------------

# The library has no buffer until ad_buf_2, and repair_design and
# clock_tree_synthesis stop without one. Each stand-in passes only a block that
# needs no repair or no tree, and refuses any other.
proc repair_design_helper { } {
  set slews [sta::max_slew_violation_count]
  set loads [sta::max_capacitance_violation_count]
  if { $slews + $loads > 0 } {
    error "adroit: $slews slew and $loads capacitance violations need repair, and the library has no buffer"
  }
  puts "adroit: repair_design not run, no slew or capacitance violation and no buffer"
}

proc clock_tree_synthesis { args } {
  foreach clock [all_clocks] {
    if { [llength [get_property $clock sources]] > 0 } {
      error "adroit: clock [get_name $clock] has a source, and the library has no buffer for its tree"
    }
  }
  puts "adroit: clock_tree_synthesis not run, the block has only virtual clocks"
}
