* kinbeat macro: matched core with its enable, headers, rail join, clock buffer and output clamps
.include core.sp
.subckt kinbeat avdd avss en stress trim3 trim2 trim1 trim0 tload q ref_clk

* rails and releases
xenable avdd avss en stress vdut vref en_b_dut en_b_ref main_b_dut main_b_ref join_b en_ring_dut en_ring_ref enable
xheader_dut avdd avss vdut en_b_dut main_b_dut header
xheader_ref avdd avss vref en_b_ref main_b_ref header
xjoin avdd vdut vref join_b rail_join

* core, taps enabled with the reference ring
xcore vdut vref avss en_ring_dut en_ring_ref en_ring_ref trim3 trim2 trim1 trim0 tload core_q dut_tap ref_tap core

* outputs
xclock vref avss ref_tap clock_out clock_buffer
xclamp_q avdd avss en_ring_ref core_q q output_clamp
xclamp_clock avdd avss en_ring_ref clock_out ref_clk output_clamp

* wire estimates
cw_vdut vdut avss 10f
cw_vref vref avss 10f
cw_en_ring_dut en_ring_dut avss 8f
cw_en_ring_ref en_ring_ref avss 12f
cw_join_b join_b avss 10f
cw_clock_out clock_out avss 4f
.ends kinbeat
