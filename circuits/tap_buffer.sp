.subckt tap_buffer vring avss in enable out

* input nand
* minimum widths hold the load on the ring tap near 2 fF, a small part of a light stage gate
* the tap drives the nfet next to the output, the enable the one next to avss
xn1 mid in stack avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 stack enable avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 mid in vring vring sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp2 mid enable vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
* about 25 fF of sampler clock, clock buffer and wire in about 100 ps at ss 1.6 V -40 C
xn3 out mid avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp3 out mid vring vring sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

.ends tap_buffer
