* kinbeat known load: a switched mos gate capacitance on the heavy node
.subckt known_load node avss vring on

* switch complement
xon on_n on avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop on_n on vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch, sized like one trim unit's
xsn node on g avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp node on_n g vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd g on_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate load
* an inverter-style gate pair stays near full oxide capacitance over the whole swing and
* follows the fet corner as the ring's own stages do, unlike a mim plate
* 1.4 um by 1 um each gives 0.23 to 0.27 points of shift across the corners, extracted
xloadn avss g avss avss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xloadp vring g vring vring sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends known_load
