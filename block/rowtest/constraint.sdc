# ------------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the rowtest block
# ------------------------------------------------------------------------------

current_design rowtest

# The block has no clock, so a virtual one times its ports.
# At 3.1 ns the path from a[0] to s[7] fails with INV_X1 on its inputs after
# global routing, so timing repair sizes those two inverters up to INV_X4.
create_clock -name virtual_clock -period 3.1

set_input_delay  0.4 -clock virtual_clock [all_inputs]
set_output_delay 0.4 -clock virtual_clock [all_outputs]
set_load 0.005 [all_outputs]
