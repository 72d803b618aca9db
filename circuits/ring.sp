* kinbeat ring oscillator: nand release stage driving the heavy node, ten inverters
.subckt ring vring avss en_ring n0 tap

* release buffer
* the heavy node kicks the release gates through their overlap, and behind a 1 kOhm pin the
* period moved by 0.3% against a stiff driver, so both rings drive their own release gates
xbn1 release_n en_ring avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 release_n en_ring vring vring sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2 release release_n avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp2 release release_n vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nand2 release stage
* 38 um nfets and a 26 um xpa2 hold one trim unit, bank wiring included, under 0.28% of the period
* xpa1 only holds n0 high while the ring is stopped, so it is kept small to unload n0
xna1 n0 release nm avss sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
xna2 nm s10 avss avss sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
xpa1 n0 release vring vring sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 n0 s10 vring vring sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58

* light stages
* pfets four times the nfet width, because pfet vth mismatch dominates the offset spread at ss
* 0.525 um sets the period, 1.9 um by 7.6 um holds the offset sigma near 0.32% at ss_cold
* stage five output is the tap
xn1 s1 n0 avss avss sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xp1 s1 n0 vring vring sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78
xn2 s2 s1 avss avss sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xp2 s2 s1 vring vring sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78
xn3 s3 s2 avss avss sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xp3 s3 s2 vring vring sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78
xn4 s4 s3 avss avss sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xp4 s4 s3 vring vring sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78
xn5 tap s4 avss avss sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xp5 tap s4 vring vring sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78
xn6 s6 tap avss avss sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xp6 s6 tap vring vring sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78
xn7 s7 s6 avss avss sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xp7 s7 s6 vring vring sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78
xn8 s8 s7 avss avss sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xp8 s8 s7 vring vring sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78
xn9 s9 s8 avss avss sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xp9 s9 s8 vring vring sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78

* last stage drives the nand gates
* same size as the light stages, because a wider last stage loads stage nine and slows the ring
xn10 s10 s9 avss avss sky130_fd_pr__nfet_01v8 w=1.9 l=0.525 ad=0.551 as=0.551 pd=4.38 ps=4.38
xp10 s10 s9 vring vring sky130_fd_pr__pfet_01v8 w=7.6 l=0.525 ad=2.204 as=2.204 pd=15.78 ps=15.78

.ends ring
