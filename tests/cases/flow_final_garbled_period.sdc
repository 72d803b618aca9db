current_design beat_counter
create_clock -name clk -period 2.5O00 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
