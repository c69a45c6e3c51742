# timing case: a 10 ns virtual clock, 2 ns outside each port, the table centre's
# transition and load, so that each delay is a table entry
current_design column
create_clock -name clk -period 10.0
set_input_delay 2.0 -clock clk [all_inputs]
set_output_delay 2.0 -clock clk [all_outputs]
set_input_transition 0.1225 [all_inputs]
set_load 0.0059 [all_outputs]
