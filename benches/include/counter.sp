* beat counter rtl through d_cosim
.subckt counter dvdd dvss clk en stress q c7 c6 c5 c4 c3 c2 c1 c0 valid

* estimated pin and wire loads, to be replaced by extraction
cclk clk dvss 20f
cen en dvss 10f
cstress stress dvss 10f
cq q dvss 10f

* in_low equals in_high so that no unknown state reaches the simulator,
* which would take 0 to x to 1 as two rising edges
ain [%vd(clk dvss) %vd(en dvss) %vd(stress dvss) %vd(q dvss)] [clk_d en_d stress_d q_d] counter_in
.model counter_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=10p fall_delay=10p

* d_cosim sets its inputs before the verilog processes wait on them, so an en that is
* low from time 0 with no clock never reaches the asynchronous resets in simulation.
* a start pulse holds en high for the first nanosecond, which gives it a falling edge.
* that edge also resets everything that stress holds, so stress needs no pulse while en starts low.
vstart start dvss pwl(0 0 1n 0 1.01n {dvdd})
astart_in [%vd(start dvss)] [start_d] counter_in
astart [en_d ~start_d] en_vvp counter_start
.model counter_start d_or rise_delay=10p fall_delay=10p

* d_cosim adds its own 1 ns output delay unless told otherwise
alogic [clk_d en_vvp stress_d q_d] [d7 d6 d5 d4 d3 d2 d1 d0 valid_d] counter_rtl
.model counter_rtl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/beat_counter.vvp"]

aout [d7 d6 d5 d4 d3 d2 d1 d0 valid_d]
+ [%vd(c7 dvss) %vd(c6 dvss) %vd(c5 dvss) %vd(c4 dvss) %vd(c3 dvss)
+ %vd(c2 dvss) %vd(c1 dvss) %vd(c0 dvss) %vd(valid dvss)] counter_out
.model counter_out dac_bridge out_low=0 out_high={dvdd}
+ t_rise=10p t_fall=10p

.ends counter
