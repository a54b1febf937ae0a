current_design saarl_encoder

# The period is written as a number because the flow takes ABC's target from it with sed.
create_clock -name CLK -period 4.0 [get_ports CLK]

# PORT BUDGETS
set_input_delay 0.8 -clock CLK [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 0.8 -clock CLK [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
