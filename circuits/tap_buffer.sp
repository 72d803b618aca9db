.subckt tap_buffer vring avss in out

* input stage
* minimum widths hold the load on the ring tap near 2 fF, a quarter of a light stage gate
* pfet three times the nfet puts the threshold near mid-rail
xn1 mid in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in vring vring sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* output stage
* about 25 fF of sampler clock, clock buffer and wire in about 100 ps at ss 1.6 V -40 C
* same ratio as the input stage so rise and fall stay matched
xn2 out mid avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2 out mid vring vring sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

.ends tap_buffer
