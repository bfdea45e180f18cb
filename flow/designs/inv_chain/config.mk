# ------------------------------------------------------------------------------
# config.mk    three inverter chains and latches on adroit_site
# ------------------------------------------------------------------------------

export ADROIT_HOME  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../../..)
export DESIGN_NAME  = inv_chain
export PLATFORM     = adroit
export PLATFORM_DIR = $(ADROIT_HOME)/flow/platform

# The netlist is the flow's synthesised netlist, so every cell stays as written.
export SYNTH_NETLIST_FILES = $(ADROIT_HOME)/flow/designs/inv_chain/inv_chain.v
export SDC_FILE            = $(ADROIT_HOME)/flow/designs/inv_chain/inv_chain.sdc

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The core starts on a whole site in x and a whole row in y, so that every
# track of every row is on the router's grid. It is 106 sites by 14 rows.
export DIE_AREA  = 0 0 60.48 60.48
export CORE_AREA = 4.8 6.72 55.68 53.76

# The cells fill 68% of the core. The gaps of ad_fill_1 between them are where
# the router runs Metal1 on tracks 1 and 7. With the LECTOR AND added, trial runs
# from 0.60 to 0.80 put wires on both tracks only at 0.70.
export PLACE_DENSITY = 0.70
