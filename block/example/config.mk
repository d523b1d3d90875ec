# ------------------------------------------------------------------------------
# config.mk    Flow settings of the adder4 example
# ------------------------------------------------------------------------------

ifndef IGNIS_ROOT
$(error IGNIS_ROOT is not set; it names the ignis-carry folder)
endif
DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME  = adder4
export PLATFORM     = ignis
export PLATFORM_DIR = $(IGNIS_ROOT)/build/platform/ignis

# The netlist is structural, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/adder4.v
export SDC_FILE            = $(DESIGN_DIR)/constraint.sdc

# Floorplan
# Edges lie on the 0.48 um site grid in x and on the 0.37 um met1 pitch in y.
export DIE_AREA  = 0 0 43.2 46.62
export CORE_AREA = 4.8 6.66 38.4 39.96

export OR_SEED = 1

# The example keeps to INV_X1 and FAM_X1, so every step that buffers is left out.
export REMOVE_ABC_BUFFERS      = 1
export DONT_BUFFER_PORTS       = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_RESIZE_TCL          = $(IGNIS_ROOT)/block/hooks/resize.tcl
export PRE_CTS_TCL             = $(IGNIS_ROOT)/block/hooks/cts.tcl
