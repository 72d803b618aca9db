* whole macro, pins through real source impedances
* klu is about a tenth faster than the default solver here and gives the same offsets within 0.0001 points
.options klu
.include $ROOT/circuits/kinbeat.sp

* supplies
vavdd avdd_source 0 pwl(0 {vdd} 1 {vdd})
ravdd avdd_source avdd 0.5
cavdd avdd 0 100p

* pins
ven en_source 0 pulse(0 {vdd} 20n 100p 100p 1 2)
ren en_source en 1k
vstress stress_source 0 pwl(0 0 1 0)
rstress stress_source stress 1k
vpin_trim3 pin_trim3_source 0 {vdd}
rpin_trim3 pin_trim3_source pin_trim3 1k
vpin_trim2 pin_trim2_source 0 0
rpin_trim2 pin_trim2_source pin_trim2 1k
vpin_trim1 pin_trim1_source 0 0
rpin_trim1 pin_trim1_source pin_trim1 1k
vpin_trim0 pin_trim0_source 0 0
rpin_trim0 pin_trim0_source pin_trim0 1k
vpin_tload pin_tload_source 0 pwl(0 0 1 0)
rpin_tload pin_tload_source pin_tload 1k

xmacro avdd 0 en stress pin_trim3 pin_trim2 pin_trim1 pin_trim0 pin_tload q ref_clk kinbeat

* wire estimates of the schematic core
* heavy node strap across bank and load, short tap stubs, tap buffer to sampler runs; an extracted
* core carries its own wiring, so its configuration sets core_wire_estimates to 0
cw_dut_n0 xmacro.xcore.dut_n0 0 {12f*core_wire_estimates}
cw_ref_n0 xmacro.xcore.ref_n0 0 {12f*core_wire_estimates}
cw_dut_ring_tap xmacro.xcore.dut_ring_tap 0 {1f*core_wire_estimates}
cw_ref_ring_tap xmacro.xcore.ref_ring_tap 0 {1f*core_wire_estimates}
cw_dut_tap xmacro.dut_tap 0 {6f*core_wire_estimates}
cw_ref_tap xmacro.ref_tap 0 {6f*core_wire_estimates}
cw_q xmacro.core_q 0 {3f*core_wire_estimates}
