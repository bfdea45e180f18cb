# ------------------------------------------------------------------------------
# setRC.tcl    wire parasitics for estimates, from the kit's platform
# ------------------------------------------------------------------------------

# The flow sources this file by name from every platform folder.
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
