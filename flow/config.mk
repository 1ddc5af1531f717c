# ------------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of the wake-up sequencer
# ------------------------------------------------------------------------------

FLOW_CONFIG_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export DESIGN_NAME        = sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_CONFIG_DIR)../rtl/sequencer.sv)
export SDC_FILE           = $(abspath $(FLOW_CONFIG_DIR)constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# DVDD spans 1.08 to 1.32 V, which the kit's slow and fast 1.2 V views bound.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 17.5 17.5 82.5 82.5
export PLACE_DENSITY      = 0.5

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Finishing
# ------------------------------------------------------------------------------
# Fill is placed after detailed routing, so it holds no decap cells, whose
# metal would land on routed wires.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
