# ------------------------------------------------------------------------------
# config.mk    Flow settings of the rowtest block
# ------------------------------------------------------------------------------

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
IGNIS_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME     = rowtest
export DESIGN_NICKNAME = rowtest
export PLATFORM        = ignis
export PLATFORM_DIR    = $(IGNIS_ROOT)/build/platform/ignis

# The netlist is structural, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/rowtest.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# Floorplan
# Core edges lie on the site grid and on met1 tracks, so pins land on track.
# The cells fill about 34% of the core, where the block router found the
# earlier FAM_X1's pins hardest to reach.
export DIE_AREA  = 0 0 41.28 43.29
export CORE_AREA = 1.44 3.33 39.84 39.96

export OR_SEED = 1

# The platform names no buffer to the flow yet, so every step that buffers is
# left out, and the netlist's own BUF_X4 is kept through the floorplan step.
export REMOVE_ABC_BUFFERS     = 1
export DONT_BUFFER_PORTS      = 1
export GPL_TIMING_DRIVEN      = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_FLOORPLAN_TCL      = $(IGNIS_ROOT)/block/hooks/keep.tcl
export POST_FLOORPLAN_TCL     = $(IGNIS_ROOT)/block/hooks/keep.tcl
export PRE_RESIZE_TCL         = $(IGNIS_ROOT)/block/hooks/resize.tcl
export PRE_CTS_TCL            = $(IGNIS_ROOT)/block/hooks/cts.tcl

