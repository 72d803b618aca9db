.subckt header avdd avss vring en_b

* header switch
* 240 um keeps the average drop near 8 mV at ss 1.6 V with both rings running, and leaks about 24 nA at ff 1.95 V 125 C
xswitch vring en_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5

* rail decap
* about 19 pF in six arrays of 10 um by 4 um fingers, which charge well inside a ring period
xdecap1 avss vring avss avss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdecap2 avss vring avss avss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdecap3 avss vring avss avss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdecap4 avss vring avss avss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdecap5 avss vring avss avss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdecap6 avss vring avss avss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

.ends header
