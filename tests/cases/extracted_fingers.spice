* stage, extracted by Magic
.subckt stage vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.1 ps=1.1 w=1 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.9 as=0.1 ps=1.1 w=1 l=0.15
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2 l=0.15
X3 out vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2 l=0.15
X4 out vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 out vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 vss out sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 vss out 1.5e-15
.ends stage
