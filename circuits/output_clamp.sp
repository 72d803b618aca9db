.subckt output_clamp avdd avss en_ring in out

* nand
* the in pullup is twice the en_ring one to centre the duty cycle
xn1 pass_n in stack avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 stack en_ring avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 pass_n in avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 pass_n en_ring avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver
* sized for 30 fF with edges under 100 ps at ss 1.6 V, hvt pullup for power-down leakage
xn3 out pass_n avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 out pass_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends output_clamp
