# ------------------------------------------------------------------------------
# config_no_core_area.mk    design without a core area, a test case
# ------------------------------------------------------------------------------

export ADROIT_HOME  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../../..)
export DESIGN_NAME  = inv_chain
export PLATFORM     = adroit
export PLATFORM_DIR = $(ADROIT_HOME)/flow/platform
export SYNTH_NETLIST_FILES = $(ADROIT_HOME)/flow/designs/inv_chain/inv_chain.v
export SDC_FILE            = $(ADROIT_HOME)/flow/designs/inv_chain/inv_chain.sdc
export DIE_AREA  = 0 0 60.48 60.48
export PLACE_DENSITY = 0.62
