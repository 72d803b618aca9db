.subckt enable avdd avss en stress vdut vref en_b_dut en_b_ref main_b_dut main_b_ref join_b en_ring_dut en_ring_ref

* logic pullups on avdd are hvt pfets at 0.18 um to hold power-down leakage, since a standard
* 0.15 um pfet leaks tens to hundreds of nA at ff 1.95 V 125 C

* input buffers
xn1 en_n en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 en_n en avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 stress_n stress avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 stress_n stress avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clear stretch
* en falling empties en_hold at once and en rising refills it over a few ns, so even a short low
* pulse on en holds the clear long enough to reset both delays and latches
xn3 en_hold en_n avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the kit's hvt pfet at 0.42 um by 0.5 um leaks 0.6 uA with its gate off at ss 1.6 V 125 C, other sizes
* about 10 pA, so this pullup is 0.42 um by 1 um
xp3 en_hold en_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 avss en_hold avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 en_clear en_hold avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 en_clear en_hold avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 en_buf en_clear avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp5 en_buf en_clear avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* dut header gate
xn6 en_b_dut en_buf avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6 en_b_dut en_buf avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dut rail detector
* the sense pfet is 1.5 times the bias pfet on equal sinks, so it trips once the rail is within
* 30 to 75 mV of avdd at dc, above 95% at every corner
* lvt pfets leave the sinks headroom at ss 1.6 V -40 C, and the sinks are off in power-down
xp7 dut_bias dut_bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp8 dut_sense dut_bias vdut vdut sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn7 dut_bias dut_arm avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn8 dut_sense dut_arm avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn9 dut_sense en_clear avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn10 dut_sense dut_up avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector arming
* the sinks run only until the latch sets
xn11 dut_arm en_clear avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12 dut_arm dut_up avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp9 dut_arm_p en_clear avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp10 dut_arm dut_up dut_arm_p avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dut ready latch
* holds through the ring's load step on the rail, cleared by en
xn13 dut_up_n dut_sense dut_latch_n avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn14 dut_up_n dut_up dut_latch_n avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn15 dut_latch_n en_buf avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp11 dut_up_n en_buf avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp12 dut_latch_p dut_sense avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp13 dut_up_n dut_up dut_latch_p avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn16 dut_up dut_up_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp14 dut_up dut_up_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dut settling delay
* each stage discharges a 4 um by 4 um gate through a long nfet, about 10 ns for both at typical
* en clears both stages at once
xn17 dut_ramp1 dut_up dut_stack1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn18 dut_stack1 en_buf avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp15 dut_ramp1 dut_up avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp16 dut_ramp1 en_buf avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 avss dut_ramp1 avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn19 dut_edge1 dut_ramp1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp17 dut_edge1 dut_ramp1 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn20 dut_ramp2 dut_edge1 dut_stack2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn21 dut_stack2 en_buf avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp18 dut_ramp2 dut_edge1 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp19 dut_ramp2 en_buf avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3 avss dut_ramp2 avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn22 dut_ready dut_ramp2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp20 dut_ready dut_ramp2 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dut ring release
* drives the nand gates of the dut ring, about 100 fF
xn23 en_ring_dut_n dut_ready dut_release_n avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn24 dut_release_n en_buf avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp21 en_ring_dut_n dut_ready avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp22 en_ring_dut_n en_buf avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn25 en_ring_dut en_ring_dut_n avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp23 en_ring_dut en_ring_dut_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reference enable
* on once the dut ring is released and stress is low, so the rails charge one after the other
xn26 ref_on_n stress_n ref_on_stack avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn27 ref_on_stack en_ring_dut avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp24 ref_on_n stress_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp25 ref_on_n en_ring_dut avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn28 ref_on ref_on_n avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp26 ref_on ref_on_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* reference header gate
xn29 en_b_ref ref_on avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp27 en_b_ref ref_on avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference rail detector
xp28 ref_bias ref_bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp29 ref_sense ref_bias vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn30 ref_bias ref_arm avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn31 ref_sense ref_arm avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn32 ref_sense ref_on_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn33 ref_sense ref_up avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference detector arming
xn34 ref_arm ref_on_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn35 ref_arm ref_up avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp30 ref_arm_p ref_on_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp31 ref_arm ref_up ref_arm_p avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference ready latch
xn36 ref_up_n ref_sense ref_latch_n avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn37 ref_up_n ref_up ref_latch_n avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn38 ref_latch_n ref_on avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp32 ref_up_n ref_on avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp33 ref_latch_p ref_sense avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp34 ref_up_n ref_up ref_latch_p avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn39 ref_up ref_up_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp35 ref_up ref_up_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference settling delay
xn40 ref_ramp1 ref_up ref_stack1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn41 ref_stack1 ref_on avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp36 ref_ramp1 ref_up avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp37 ref_ramp1 ref_on avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 avss ref_ramp1 avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn42 ref_edge1 ref_ramp1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp38 ref_edge1 ref_ramp1 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn43 ref_ramp2 ref_edge1 ref_stack2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn44 ref_stack2 ref_on avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp39 ref_ramp2 ref_edge1 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp40 ref_ramp2 ref_on avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 avss ref_ramp2 avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn45 ref_ready ref_ramp2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp41 ref_ready ref_ramp2 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference ring release
* drives the reference nand gates, both tap buffer enables, the output clamps and the join driver, about 210 fF
xn46 en_ring_ref_n ref_ready ref_release_n avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn47 ref_release_n ref_on avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp42 en_ring_ref_n ref_ready avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp43 en_ring_ref_n ref_on avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn48 en_ring_ref en_ring_ref_n avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp44 en_ring_ref en_ring_ref_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

* rail join gate
* about 7 pF of join gate, closed with the reference release
* the wide pullup opens the join within a few ns when stress rises
xn49 join_b en_ring_ref avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp45 join_b en_ring_ref avdd avdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.18 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* dut main switch gate
* on once the ready latch sets while the precharge switch is on, and drives about 1.1 pF of gate
* the clear also turns it off directly, without waiting for the latch to reset, so the main switch
* opens as fast as the precharge switch
xn50 dut_main dut_up_n avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn51 dut_main en_clear avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp46 dut_main_p en_clear avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp47 dut_main dut_up_n dut_main_p avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn52 main_b_dut dut_main avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp48 main_b_dut dut_main avdd avdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* reference main switch gate
* ref_on_n turns it off directly, as the clear does for the dut
xn53 ref_main ref_up_n avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn54 ref_main ref_on_n avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp49 ref_main_p ref_on_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp50 ref_main ref_up_n ref_main_p avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn55 main_b_ref ref_main avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp51 main_b_ref ref_main avdd avdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends enable
