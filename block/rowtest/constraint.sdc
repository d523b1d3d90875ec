# ------------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the rowtest block
# ------------------------------------------------------------------------------

current_design rowtest

# The flow times the block at tt_025C_1v80 alone, the corner of the platform's
# Liberty. The routed block meets this period at ss_n40C_1v60 too, though the
# sums of the hybrid adders pass DFFR_X1's max_transition on D there.
create_clock -name clk -period 5.0 [get_ports clk]

# Port budgets
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  1.0 -clock clk $data_inputs
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
