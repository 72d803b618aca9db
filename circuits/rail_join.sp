.subckt rail_join avdd vdut vref join_b

* join switch
* 4000 um keeps the switch near 1.2 Ohm at ss 1.6 V -40 C and under 1 Ohm at ff, so the joined rails
* differ by about 0.02 mV with both rings running
* hvt keeps the leakage from the running dut rail into the discharged reference rail small in stress
xjoin vdut join_b vref avdd sky130_fd_pr__pfet_01v8_hvt w=4000 l=0.15 nf=400 ad=580 as=582.9 pd=4116 ps=4136.58

.ends rail_join
