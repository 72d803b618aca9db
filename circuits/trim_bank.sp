* kinbeat trim bank: binary weights of one switched mim unit on the heavy node
.subckt trim_bank node avss vring b3 b2 b1 b0

* unit cell, weight 2^k is 2^k copies
* 2 um by 2 um mim is the generator's smallest plate, 9.25 fF at cap typical
* each bit's complement inverters are 2^k fingers of the unit driver, so every switch gate
* is held as firmly as one unit's against the coupled ring swing
* switches stay one device per unit, because the kit scales the corner vth with total width
* and merged switches made the carry step 2% larger at ss
* switch resistance keeps the plate's time constant near 10 ps, far below the ring's edges
* plate pulled to avss when off, so an off unit never floats

* bit 0
xin0 bn0 b0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip0 bn0 b0 vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjn0 bp0 bn0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjp0 bp0 bn0 vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1 node bp0 m1 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 node bn0 m1 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd1 m1 bn0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 m1 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 1
xin1 bn1 b1 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xip1 bn1 b1 vring vring sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xjn1 bp1 bn1 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xjp1 bp1 bn1 vring vring sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xsn2 node bp1 m2 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 node bn1 m2 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd2 m2 bn1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 m2 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn3 node bp1 m3 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 node bn1 m3 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd3 m3 bn1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3 m3 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 2
xin2 bn2 b2 avss avss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xip2 bn2 b2 vring vring sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.9744 as=0.9744 pd=9.04 ps=9.04
xjn2 bp2 bn2 avss avss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xjp2 bp2 bn2 vring vring sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.9744 as=0.9744 pd=9.04 ps=9.04
xsn4 node bp2 m4 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4 node bn2 m4 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd4 m4 bn2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4 m4 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn5 node bp2 m5 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp5 node bn2 m5 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd5 m5 bn2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5 m5 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn6 node bp2 m6 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp6 node bn2 m6 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd6 m6 bn2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6 m6 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn7 node bp2 m7 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp7 node bn2 m7 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd7 m7 bn2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc7 m7 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 3
xin3 bn3 b3 avss avss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xip3 bn3 b3 vring vring sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=1.9488 as=1.9488 pd=18.08 ps=18.08
xjn3 bp3 bn3 avss avss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xjp3 bp3 bn3 vring vring sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=1.9488 as=1.9488 pd=18.08 ps=18.08
xsn8 node bp3 m8 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp8 node bn3 m8 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd8 m8 bn3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc8 m8 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn9 node bp3 m9 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp9 node bn3 m9 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd9 m9 bn3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc9 m9 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn10 node bp3 m10 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp10 node bn3 m10 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd10 m10 bn3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc10 m10 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn11 node bp3 m11 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp11 node bn3 m11 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd11 m11 bn3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc11 m11 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn12 node bp3 m12 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp12 node bn3 m12 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd12 m12 bn3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc12 m12 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn13 node bp3 m13 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp13 node bn3 m13 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd13 m13 bn3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc13 m13 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn14 node bp3 m14 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp14 node bn3 m14 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd14 m14 bn3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc14 m14 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsn15 node bp3 m15 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp15 node bn3 m15 vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd15 m15 bn3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc15 m15 avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* dummy plates beside the array, on avss
xcd1 avss avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd2 avss avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd3 avss avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd4 avss avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends trim_bank
