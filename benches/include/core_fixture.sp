* matched core on the macro's rails, join and enable, each ring released on its own
* klu is about a tenth faster than the default solver here and gives the same offsets within 0.0001 points
.options klu
.include $ROOT/circuits/core.sp

* supply and pins through real source impedances
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
cavdd avdd 0 100p
ven en_source 0 {vdd}
ren en_source en 1k
vstress stress_source 0 0
rstress stress_source stress 1k
ven_dut en_dut_source 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren_dut en_dut_source en_dut 1k
ven_ref en_ref_source 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren_ref en_ref_source en_ref 1k
vtrim3 trim3_source 0 {vdd}
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k
vtload tload_source 0 0
rtload tload_source tload 1k

* rails, join and enable as in the macro
* en is high from the operating point, so the rails are up and the join closed at time 0
xenable avdd 0 en stress vdut vref en_b_dut en_b_ref main_b_dut main_b_ref join_b en_ring_dut en_ring_ref enable
xheader_dut avdd 0 vdut en_b_dut main_b_dut header
xheader_ref avdd 0 vref en_b_ref main_b_ref header
xjoin avdd vdut vref join_b rail_join

* the join and the reference release close a loop through vref, on which gmin and source stepping
* failed at ff 1.95 V -40 C for most codes, so the join gate and the ready latches are held in
* their settled state for the operating point
.ic v(join_b)=0 v(xenable.dut_up_n)=0 v(xenable.ref_up_n)=0

* core, taps enabled by the reference release
xcore vdut vref 0 en_dut en_ref en_ring_ref trim3 trim2 trim1 trim0 tload core_q dut_tap ref_tap core

* wire estimates of the schematic core
* heavy node strap across bank and load, short tap stubs, tap buffer to sampler runs; an extracted
* core carries its own wiring, so its configuration sets core_wire_estimates to 0
cw_dut_n0 xcore.dut_n0 0 {12f*core_wire_estimates}
cw_ref_n0 xcore.ref_n0 0 {12f*core_wire_estimates}
cw_dut_ring_tap xcore.dut_ring_tap 0 {1f*core_wire_estimates}
cw_ref_ring_tap xcore.ref_ring_tap 0 {1f*core_wire_estimates}
cw_dut_tap dut_tap 0 {6f*core_wire_estimates}
cw_ref_tap ref_tap 0 {6f*core_wire_estimates}
cw_q core_q 0 {3f*core_wire_estimates}

* next stages
xclock vref 0 ref_tap core_clock clock_buffer
xclamp_q avdd 0 en_ring_ref core_q core_q_out output_clamp
xclamp_clock avdd 0 en_ring_ref core_clock core_ref_clk output_clamp
cq_out core_q_out 0 30f
cref_clk core_ref_clk 0 30f
