# ------------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the adder4 example
# ------------------------------------------------------------------------------

current_design adder4

# The adder has no clock, so a virtual one times its ports.
create_clock -name virtual_clock -period 2.0

set_input_delay  0.4 -clock virtual_clock [all_inputs]
set_output_delay 0.4 -clock virtual_clock [all_outputs]
set_load 0.005 [all_outputs]
