# ------------------------------------------------------------------------------
# config.mk    Flow settings of the rowtest block
# ------------------------------------------------------------------------------

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
IGNIS_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME     = rowtest
export DESIGN_NICKNAME = rowtest
export PLATFORM        = ignis
export PLATFORM_DIR    = $(IGNIS_ROOT)/build/platform/ignis

# Synthesis maps the inversions and constants; the adders are instantiated.
export VERILOG_FILES = $(BLOCK_DIR)/rowtest.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# The flow takes ABC's target from the SDC's period as it stands, which is in
# ns here, so the target is given in ps.
export ABC_CLOCK_PERIOD_IN_PS = 3100

# Floorplan
# Core edges lie on the site grid and on met1 tracks, so pins land on track.
export DIE_AREA  = 0 0 41.28 43.29
export CORE_AREA = 1.44 3.33 39.84 39.96

export OR_SEED = 1

# The clock tree step runs and finds no clock net, since the block has no flop.
