# combinational adder: a virtual clock only times input to output (10 ns, 100 MHz);
# the inputs arrive at the edge, the outputs are wanted by the next one
create_clock -name vclk -period 10.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
