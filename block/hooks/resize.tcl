# ------------------------------------------------------------------------------
# resize.tcl    Resize step of blocks that leave buffering out
# ------------------------------------------------------------------------------

# The global placement is written unchanged as the step's result, so
# repair_design neither buffers nor resizes.
orfs_write_db $::env(RESULTS_DIR)/3_4_place_resized.odb
exit
