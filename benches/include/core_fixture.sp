* matched core on its own rail, with its next stages as loads
.include $ROOT/circuits/core.sp

* rail and pins through real source impedances
vsupply supply 0 {vdd}
rsupply supply vring 0.5
cdecap vring 0 200p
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

xcore vring 0 en_dut en_ref trim3 trim2 trim1 trim0 tload core_q dut_tap ref_tap core

* next stages
vclamp_enable clamp_enable 0 {vdd}
xclock vring 0 ref_tap core_clock clock_buffer
xclamp_q supply 0 clamp_enable core_q core_q_out output_clamp
xclamp_clock supply 0 clamp_enable core_clock core_ref_clk output_clamp
cq_out core_q_out 0 30f
cref_clk core_ref_clk 0 30f
