# ------------------------------------------------------------------------------
# config_core_one_track_up.mk    core origin one track above a row, a test case
# ------------------------------------------------------------------------------

export ADROIT_HOME  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../../..)
export DESIGN_NAME  = inv_chain
export PLATFORM     = adroit
export PLATFORM_DIR = $(ADROIT_HOME)/flow/platform
export SYNTH_NETLIST_FILES = $(ADROIT_HOME)/flow/designs/inv_chain/inv_chain.v
export SDC_FILE            = $(ADROIT_HOME)/flow/designs/inv_chain/inv_chain.sdc
export DIE_AREA  = 0 0 60.48 60.48
export CORE_AREA = 4.8 7.14 55.68 54.18
export PLACE_DENSITY = 0.62
