# ------------------------------------------------------------------------------
# config.mk    Flow settings of the rowtest block
# ------------------------------------------------------------------------------

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
IGNIS_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME     = rowtest
export DESIGN_NICKNAME = rowtest
export PLATFORM        = ignis
export PLATFORM_DIR    = $(IGNIS_ROOT)/build/platform/ignis

# Synthesis maps the registers, inversions and constants, and the adders are
# instantiated.
export VERILOG_FILES = $(BLOCK_DIR)/rowtest.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# The flow takes ABC's target from the SDC's period as it stands, which is in
# ns here, so the target is given in ps.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Floorplan
# Core edges lie on the site grid and on met1 tracks, so pins land on track.
export DIE_AREA  = 0 0 60.48 69.93
export CORE_AREA = 1.44 3.33 59.04 66.60

# DFFR_X1 has CLK on li1 alone, boxed in by its own met1 and met2, and the
# router's only clean way out of it is west on met1 across the cell edge. Every
# cell is therefore placed with one free site on either side.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export OR_SEED = 1

# Routing
# With the router's default count of access points DFFR_X1's Q is reached on
# met1 alone, and every way out of it there crosses the cell's own met1 or comes
# too near its vias. Six points a pin bring in points on Q's met2 as well.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -min_access_points 6 -verbose 1 -drc_report_iter_step 5
