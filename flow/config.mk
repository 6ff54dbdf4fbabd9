# ==============================================================================
# config.mk : power-mode sequencer on ihp-sg13g2
# ==============================================================================

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)../rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)sequencer.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The stock power ring needs a core of about 100 um with 20 um around it,
# so the die is far larger than the few tens of cells need.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Liberty limits every net, the clock included, to a fanout of 8.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Finishing
# ------------------------------------------------------------------------------

# Decap cells break rule M1.b, so only plain fillers are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
