.subckt header avdd avss vring en_b main_b

* precharge switch
* 200 um alone charges the rail at wake, with a peak near 20 mA at typical
xprecharge vring en_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* main switch
* turned on only once the rail is within tens of mV of avdd, since the whole 2000 um switched onto
* a discharged rail would draw about 200 mA
* with the precharge switch, 2000 um a rail holds the joined headers near 1.3 Ohm at ss 1.6 V -40 C,
* so the rail under the dut ring alone and under the reference ring alone differ by about 0.02 mV
xmain vring main_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1800 l=0.15 nf=360 ad=261 as=262.45 pd=1904.4 ps=1914.98

* rail discharge, on whenever the precharge switch is off
xdischarge vring en_b avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* rail decap
* 114 pF a rail, so the joined rails carry about 225 pF in measure mode
xdecap avss vring avss avss sky130_fd_pr__nfet_01v8 w=3600 l=4 nf=360 ad=522 as=524.9 pd=3704.4 ps=3724.98

.ends header
