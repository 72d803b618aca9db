current_design beat_counter
create_clock -name clk -period 2.5000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.2500 -clock [get_clocks {clk}] -add_delay [get_ports {en}]
set_false_path\
    -from [get_ports {q}]
set_timing_derate -early 0.9400
set_timing_derate -late 1.0500
