# ------------------------------------------------------------------------------
# unbuffered_clocks.tcl    stand-ins for the repair and the clock tree
# ------------------------------------------------------------------------------

set home $::env(ADROIT_HOME)
set here [file dirname [info script]]

# design
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $home/lef/adroit_site.lef
read_lef $home/lef/ad_inv_1.lef
read_liberty $home/lib/adroit_tt_1p20V_25C.lib
read_verilog $here/clocked.v
link_design clocked
source $home/flow/platform/unbuffered.tcl

# virtual clock only
create_clock -name virtual -period 10
clock_tree_synthesis

# repair with and without a load over max_capacitance
# STA leaves a clock network's load unchecked, so this comes before the real clock.
repair_design_helper
set_load 1 [get_ports y]
if { [catch { repair_design_helper } message] } {
  puts "refused: $message"
} else {
  puts "repair passed an overload"
}

# a clock on a port
create_clock -name real -period 10 [get_ports clk]
if { [catch { clock_tree_synthesis } message] } {
  puts "refused: $message"
} else {
  puts "ran with a real clock"
}
