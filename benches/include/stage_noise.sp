* ring stages with input tied to output, so each sits at its switching point
* sizes follow circuits/ring.sp

* light stage
xnoise_ln light light 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoise_lp light light noise_supply noise_supply sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release stage, enable input high
xnoise_hn1 heavy noise_supply heavy_mid 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xnoise_hn2 heavy_mid heavy 0 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xnoise_hp1 heavy noise_supply noise_supply noise_supply sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnoise_hp2 heavy heavy noise_supply noise_supply sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

vnoise_supply noise_supply 0 {vdd}
iprobe_light 0 light dc 0 ac 1
iprobe_heavy 0 heavy dc 0 ac 1
