# ------------------------------------------------------------------------------
# resize.tcl    Resize step of blocks without buffers
# ------------------------------------------------------------------------------

# The library has no buffer yet and repair_design stops on that, so the global
# placement is written unchanged as the step's result.
orfs_write_db $::env(RESULTS_DIR)/3_4_place_resized.odb
exit
