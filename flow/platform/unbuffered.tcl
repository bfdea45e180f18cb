# ------------------------------------------------------------------------------
# unbuffered.tcl    resizer repair and clock tree left out
# ------------------------------------------------------------------------------

# The library has no buffer until ad_buf_2, and repair_design and
# clock_tree_synthesis stop without one. Each is replaced by a line in the log,
# so that the flow goes on; a block that needs either must wait for ad_buf_2.
proc repair_design_helper { } {
  puts "adroit: repair_design not run, the library has no buffer"
}

proc clock_tree_synthesis { args } {
  foreach clock [all_clocks] {
    if { [llength [get_property $clock sources]] > 0 } {
      error "adroit: clock [get_name $clock] has a source, and the library has no buffer for its tree"
    }
  }
  puts "adroit: clock_tree_synthesis not run, the block has only virtual clocks"
}
