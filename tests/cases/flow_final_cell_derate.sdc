current_design beat_counter
create_clock -name clk -period 2.5000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -late 1.0200
