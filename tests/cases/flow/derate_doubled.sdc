current_design lift_sequencer
set_timing_derate -early 0.9000
set_timing_derate -late 1.1000
