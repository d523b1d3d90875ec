# ------------------------------------------------------------------------------
# cts.tcl    Clock tree step of blocks that leave buffering out
# ------------------------------------------------------------------------------

# The placement is written unchanged as the step's result, so no clock buffer
# and no timing repair is placed.
orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
