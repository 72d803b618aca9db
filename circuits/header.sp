.subckt header avdd avss vring en_b

* header switch
* 240 um keeps the average drop near 8 mV at ss 1.6 V with both rings running, and leaks about 24 nA at ff 1.95 V 125 C
xswitch vring en_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5

* rail decap
* about 220 pF in 18 arrays of 10 um by 4 um fingers, which charge well inside a ring period
* the rail impedance at the ring frequency couples the two rings, and a 19 pF decap let them
* pull each other by 0.017 points at typical, so the decap is sized for a few mV of ripple
xdecap1 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap2 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap3 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap4 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap5 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap6 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap7 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap8 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap9 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap10 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap11 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap12 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap13 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap14 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap15 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap16 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap17 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xdecap18 avss vring avss avss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

.ends header
