# timing case: the case with no output delay, so both outputs are untimed
current_design column
create_clock -name clk -period 10.0
set_input_delay 2.0 -clock clk [all_inputs]
set_input_transition 0.1225 [all_inputs]
set_load 0.0059 [all_outputs]
