current_design lift_sequencer
create_clock -name clk -period 500.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
