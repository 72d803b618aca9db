* kinbeat macro: matched core with its enable, header, clock buffer and output clamps
.include core.sp
.subckt kinbeat avdd avss en trim3 trim2 trim1 trim0 tload q ref_clk

* power and release
xenable avdd avss en en_b en_ring enable
xheader avdd avss vring en_b header

* core, both rings released together
xcore vring avss en_ring en_ring trim3 trim2 trim1 trim0 tload core_q dut_tap ref_tap core

* outputs
xclock vring avss ref_tap clock_out clock_buffer
xclamp_q avdd avss en_ring core_q q output_clamp
xclamp_clock avdd avss en_ring clock_out ref_clk output_clamp

* wire estimates
cw_vring vring avss 20f
cw_en_ring en_ring avss 15f
cw_clock_out clock_out avss 4f
.ends kinbeat
