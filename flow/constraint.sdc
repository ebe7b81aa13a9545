current_design lift_sequencer

set period 500
create_clock -name clk -period $period [get_ports clk]

# en and reset_n are asynchronous to clk, and en is synchronised; the delays
# are a budget for the wiring outside the macro
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {en reset_n}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_input_transition 5 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
