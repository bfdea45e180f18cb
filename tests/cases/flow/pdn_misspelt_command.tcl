# ------------------------------------------------------------------------------
# pdn_misspelt_command.tcl    strap command misspelt, a test case
# ------------------------------------------------------------------------------

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# followpins and straps
define_pdn_grid -name {grid} -voltage_domains {CORE}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.27} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -pitch {20.16} -offset {5.04}
add_pdn_strip -grid {grid} -layer {Metal5} -width {1.2} -pitch {20.16} -offset {5.04}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
