* kinbeat trim bank: binary weights of one switched mim unit on the heavy node
.subckt trim_bank node avss vring b3 b2 b1 b0

* unit cell, weight 2^k is 2^k copies
* 2 um by 2 um mim is the generator's smallest plate, 9.25 fF at cap typical
* each bit's complement inverters are 2^k fingers of the unit driver, so every switch gate
* is held as firmly as one unit's against the coupled ring swing
* a bit's units share one plate net and are written as one unit with m = mult = 2^k
* m copies the unit device for device, and mult gives the kit's mismatch of 2^k parallel units
* a switch wider than the unit would not do, because the kit scales the corner vth with total
* width and merged switches made the carry step 2% larger at ss
* switch resistance keeps the plate's time constant near 10 ps, far below the ring's edges
* plate pulled to avss when off, so an off unit never floats

* bit 0
xin0 bn0 b0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip0 bn0 b0 vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjn0 bp0 bn0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjp0 bp0 bn0 vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn0 node bp0 plate0 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xsp0 node bn0 plate0 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1
xsd0 plate0 bn0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xc0 plate0 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1

* bit 1
xin1 bn1 b1 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xip1 bn1 b1 vring vring sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xjn1 bp1 bn1 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xjp1 bp1 bn1 vring vring sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xsn1 node bp1 plate1 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xsp1 node bn1 plate1 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2
xsd1 plate1 bn1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xc1 plate1 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2

* bit 2
xin2 bn2 b2 avss avss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xip2 bn2 b2 vring vring sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.9744 as=0.9744 pd=9.04 ps=9.04
xjn2 bp2 bn2 avss avss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xjp2 bp2 bn2 vring vring sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.9744 as=0.9744 pd=9.04 ps=9.04
xsn2 node bp2 plate2 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xsp2 node bn2 plate2 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4
xsd2 plate2 bn2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xc2 plate2 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4

* bit 3
xin3 bn3 b3 avss avss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xip3 bn3 b3 vring vring sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=1.9488 as=1.9488 pd=18.08 ps=18.08
xjn3 bp3 bn3 avss avss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xjp3 bp3 bn3 vring vring sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=1.9488 as=1.9488 pd=18.08 ps=18.08
xsn3 node bp3 plate3 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xsp3 node bn3 plate3 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=8 m=8
xsd3 plate3 bn3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xc3 plate3 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8

* dummy plates beside the array, on avss
xcd1 avss avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd2 avss avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd3 avss avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd4 avss avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends trim_bank
