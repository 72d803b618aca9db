* ring stages with input tied to output, so each sits at its switching point
* sizes follow circuits/ring.sp

* light stage
xnoise_ln light light 0 0 sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xnoise_lp light light noise_supply noise_supply sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78

* release stage, enable input high
xnoise_hn1 heavy noise_supply heavy_mid 0 sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
xnoise_hn2 heavy_mid heavy 0 0 sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
xnoise_hp1 heavy noise_supply noise_supply noise_supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoise_hp2 heavy heavy noise_supply noise_supply sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58

vnoise_supply noise_supply 0 {vdd}
iprobe_light 0 light dc 0 ac 1
iprobe_heavy 0 heavy dc 0 ac 1
