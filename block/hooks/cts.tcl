# ------------------------------------------------------------------------------
# cts.tcl    Clock tree step of blocks without buffers
# ------------------------------------------------------------------------------

# The library has no flip-flop or buffer yet, and clock_tree_synthesis stops on
# the missing buffer, so the placement is written unchanged.
orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
