current_design beat_counter

set clk_period 2.5
set io_delay [expr {0.1 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# asynchronous inputs
# q comes from the analog sampler, has no timing model and can be metastable
# near a beat edge, so it is taken only by the first synchroniser flip-flop.
set_false_path -from [get_ports q]

# en and stress reset the release synchroniser at once. A release that misses
# recovery can only leave its first stage metastable, and the second stage
# resolves it. en also clears count without a synchroniser, so that reset stays
# timed, and an empty match here would make every path from en false.
set release_stages [get_cells release_sync*]
if {[llength $release_stages] == 0} {
    error "no release synchroniser flip-flops (release_sync*) in the netlist"
}
set_false_path -from [get_ports {en stress}] -to $release_stages
