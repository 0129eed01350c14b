# ============================================================================
# config.mk   ORFS design configuration of the sequencer
# ============================================================================

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/sequencer.sdc

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The core holds at least one pitch of the met4 and met5 straps (27 um).
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.50

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------

# The stock flow repairs only the corners it is given, so both ends are
# loaded. Slow is 1.60 V at 100 C and fast 1.95 V at -40 C, each outside
# the readout's own 1.62 V to 1.98 V and 0 C to 70 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES ?= 2
