# 100 MHz: room for three flip-flop stages around the DSL path
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports {a b c}]
set_output_delay 1.0 -clock clk [get_ports y]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
