.subckt enable avdd avss en en_b en_ring

* input buffer
* every pullup on avdd is an hvt pfet at 0.18 um to hold power-down leakage, since a standard 0.15 um pfet leaks tens to hundreds of nA at ff 1.95 V 125 C
xn1 en_inv en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 en_inv en avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second stage drives the header gate driver, the delay and the release gate
xn2 en_buf en_inv avss avss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2 en_buf en_inv avdd avdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* header gate driver
* weak long pulldown turns the header on over about a nanosecond to limit the inrush, strong pullup turns it off
xn3 en_b en_buf avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 en_b en_buf avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release delay
* each half discharges a 4 um by 4 um gate through a 0.42 um by 2 um nfet, about 7 ns in all at ff 1.95 V -40 C
* a strong pullup resets each half, so a short low pulse on en restarts the full delay
xn4 ramp1 en_buf avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 ramp1 en_buf avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 avss ramp1 avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5 edge1 ramp1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp5 edge1 ramp1 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn6 ramp2 edge1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6 ramp2 edge1 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc6 avss ramp2 avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn7 delayed ramp2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp7 delayed ramp2 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* release gate
* en_buf bypasses the delay, so en_ring falls within a few gate delays of en
* the en_buf pullup is wide because it sets the falling edge
xn8 release_n en_buf stack avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn9 stack delayed avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8 release_n en_buf avdd avdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp9 release_n delayed avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver for both rings' nand gates and the clamps, about 150 fF
xn10 en_ring release_n avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp10 en_ring release_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends enable
