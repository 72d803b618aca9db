.subckt enable avdd avss en stress vdut vref en_b_dut en_b_ref main_b_dut main_b_ref join_b en_ring_dut en_ring_ref

* logic pullups on avdd are hvt pfets at 0.18 um or longer to hold power-down leakage, since a
* standard 0.15 um pfet leaks tens to hundreds of nA at ff 1.95 V 125 C

* clear stretch
* en falling sets en_clear at once and en rising lets it fall over a few ns, so even a short low
* pulse on en holds the clear long enough to reset both latches and settling ramps
* the wide pullup sets en_clear within a 0.5 ns pulse at ss 1.6 V -40 C, and the long pulldown
* into the gate cap sets the stretch
xp1 en_clear en avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 en_clear en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 avss en_clear avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 en_buf en_clear avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 en_buf en_clear avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* dut precharge gate
xn3 en_b_dut en_buf avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 en_b_dut en_buf avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rail detector bias, shared by both rails
* each sense pfet is 1.5 times the bias pfet on an equal sink, so a detector trips once its rail is
* within 30 to 75 mV of avdd at dc, above 95% at every corner
* lvt pfets leave the sinks headroom at ss 1.6 V -40 C
* the sinks follow their rail's enable and stay on while it runs, about 7 uA each at typical
xp4 bias bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 bias en_buf avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dut detector and ready latch
* the keeper outdrives the sink at every corner, so once tripped the latch holds through supply and
* load steps on the rail until en_b_dut clears it
xp5 dut_sense bias vdut vdut sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn5 dut_sense en_buf avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn6 dut_sense en_b_dut avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6 dut_sense dut_up_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn7 dut_up_n dut_sense avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp7 dut_up_n dut_sense avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dut main switch gate
* about 1.1 pF of main switch gate
xn8 dut_up dut_up_n avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp8 dut_up dut_up_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn9 main_b_dut dut_up avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9 main_b_dut dut_up avdd avdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* dut settling delay
* the long pfet charges a 4 um by 4 um gate, about 9 ns from the latch to the release at
* ff 1.95 V -40 C and 33 ns at ss 1.6 V -40 C
* keep it off 0.42 um by 0.5 um, the hvt size whose model leaks 0.6 uA at ss 1.6 V 125 C
xp10 dut_ramp dut_up_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn10 dut_ramp dut_up_n avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2 avss dut_ramp avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dut ring release
* drives the nand gates of the dut ring, about 100 fF
xn11 dut_ready_n dut_ramp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp11 dut_ready_n dut_ramp avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn12 en_ring_dut dut_ready_n avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp12 en_ring_dut dut_ready_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reference enable
* on once the dut ring is released and stress is low, so the rails charge one after the other
xp13 ref_on_p stress avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp14 ref_on dut_ready_n ref_on_p avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn13 ref_on stress avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn14 ref_on dut_ready_n avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference precharge gate
xn15 en_b_ref ref_on avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp15 en_b_ref ref_on avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference detector and ready latch
xp16 ref_sense bias vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn16 ref_sense ref_on avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn17 ref_sense en_b_ref avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stress also clears the latch directly, a precharge gate delay ahead of en_b_ref, to open the join sooner
xn25 ref_sense stress avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp17 ref_sense ref_up_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn18 ref_up_n ref_sense avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp18 ref_up_n ref_sense avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference main switch gate
xn19 ref_up ref_up_n avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp19 ref_up ref_up_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn20 main_b_ref ref_up avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp20 main_b_ref ref_up avdd avdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* reference settling delay
xp21 ref_ramp ref_up_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn21 ref_ramp ref_up_n avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3 avss ref_ramp avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference ring release
* drives the reference nand gates, both tap buffer enables, the output clamps and the join driver, about 210 fF
xn22 ref_ready_n ref_ramp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp22 ref_ready_n ref_ramp avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn23 en_ring_ref ref_ready_n avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp23 en_ring_ref ref_ready_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

* rail join gate
* about 7 pF of join gate, closed with the reference release
* the wide pullup opens the join within a few ns when stress rises
xn24 join_b en_ring_ref avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp24 join_b en_ring_ref avdd avdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.18 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

.ends enable
