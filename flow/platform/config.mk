# ------------------------------------------------------------------------------
# config.mk    OpenROAD-flow-scripts platform of the adroit library
# ------------------------------------------------------------------------------

# ADROIT_HOME is set by the design's config.mk, which names this folder.
KIT := $(PDK_ROOT)/ihp-sg13g2

export PROCESS = ihp-sg13g2

# ------------------------------------------------------------------------------
# Technology from the kit
# ------------------------------------------------------------------------------

export TECH_LEF          = $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export KLAYOUT_TECH_FILE = $(KIT)/libs.tech/klayout/tech/sg13g2.lyt
export GDS_LAYER_MAP     = $(KIT)/libs.tech/klayout/tech/sg13g2.map
export RCX_RULES         = $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

# ------------------------------------------------------------------------------
# Library views
# ------------------------------------------------------------------------------

export SC_LEF          = $(ADROIT_HOME)/lef/adroit_site.lef
export ADDITIONAL_LEFS = $(filter-out $(SC_LEF),$(sort $(wildcard $(ADROIT_HOME)/lef/*.lef)))
export LIB_FILES       = $(ADROIT_HOME)/lib/adroit_tt_1p20V_25C.lib
export GDS_FILES       = $(sort $(wildcard $(ADROIT_HOME)/build/gds/*.gds))

# ------------------------------------------------------------------------------
# Rows, taps, fillers and power
# ------------------------------------------------------------------------------

export PLACE_SITE     = adroit_site
export TAPCELL_TCL    = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL        = $(PLATFORM_DIR)/pdn.tcl
export FILL_CELLS     = ad_fill_1
export DONT_USE_CELLS =

export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER     = Metal1

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export MIN_ROUTING_LAYER = Metal1
export MAX_ROUTING_LAYER = Metal5
export IO_PLACER_V       = Metal2
export IO_PLACER_H       = Metal3

# ------------------------------------------------------------------------------
# A library with no buffer and no tie cell yet
# ------------------------------------------------------------------------------

# The resizer stops with RSZ-0022 wherever it would buffer, so until ad_buf_2,
# ad_tiehi and ad_tielo are drawn the steps that buffer or tie are not run.
export GPL_TIMING_DRIVEN       = 0
export DONT_BUFFER_PORTS       = 1
export REMOVE_ABC_BUFFERS      = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export PRE_RESIZE_TCL          = $(PLATFORM_DIR)/unbuffered.tcl
export PRE_CTS_TCL             = $(PLATFORM_DIR)/unbuffered.tcl
