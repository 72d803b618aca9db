Design notes
============

Each entry is a failure met while designing, with its cause and the fix that the design now carries. Figures are from schematic simulations with estimated wire loads unless an entry says otherwise.

Trim step too large with a weak release stage
---------------------------------------------

The first ring drove the heavy node from a NAND2 of 4 um devices. One 9.25 fF unit moved the period by 0.74% at typical, so the trim step would have broken the 0.3% limit at every corner. The step is set by the drive resistance of the release stage against the whole period, because the light stages contribute nothing to the trim sensitivity. The NAND2 devices were raised to 28 um (nfet) and 20 um (pfet), and the last inverter that drives the NAND2 was widened to 4 and 8 um. The step is now 0.19 to 0.23% at typical (trim bench at typical, schematic) and about 0.21% at ss_cold for codes 6 to 9 (a shortened trim run, schematic).

Larger trim weights shrank behind a shared bit driver
-----------------------------------------------------

With one complement inverter per bit, the carry step from 0111 to 1000 was 6.7 ps against 8.7 ps for the least significant step. The ring's swing couples through the switch gates into the shared complement line, which a minimum inverter can't hold against eight switch gates, so the eight-unit weight was seen smaller than eight units. Every unit now drives its own switch gates from two local inverters, and the weights are exact arrays of one unit cell. The steps between codes 6 and 9 became 8.8, 8.7 and 8.6 ps at typical.

Single nfet known load fell low at the slow corner
--------------------------------------------------

A switched nfet gate as the known load gave a shift of 0.21% at typical and 0.20% at ss_cold, on the lower edge of the 0.2 to 0.3 point row. An nfet gate alone spends part of the swing in depletion, which grows at the slow corner and low supply. The load is now an nfet and a pfet gate pair (1.5 um by 0.8 um each), which stays near full oxide capacitance over the swing as the ring's own stages do. The free-running shift is 0.263% at typical, 0.217% at ss_cold, 0.253% at ss_hot, 0.266% at ff_cold and 0.286% at ff_hot (code 1000, rings-alone runs, schematic). The slow corner stays lowest because the cap-high MIM units on the same node dilute a fixed FET load.

Nominal code is 0111 rather than 1000
-------------------------------------

With the reference bank tied at 1100, DUT code 1000 places the DUT 0.81% fast at typical (trim bench, schematic), because the step is about 0.21% rather than the 0.25% that four units at 1% would need. Code 0111 gives 1.02%. Every bench finds its code from rings-alone runs, so nothing depends on a fixed nominal code, and the ring bench reports code 1000 as the plan's nominal code.

Period error from the simulator's time step
-------------------------------------------

A time step of 50 ps read the ring period 0.37% long against a 5 ps reference, which is 37 counts of offset resolution in absolute frequency. A step of 20 ps reads 0.056% long and is used in every transient, because the error is common to both rings and cancels in the offset. 10 ps read 0.012% long at nearly twice the run time.

One transient per ngspice session with the counter's rtl
--------------------------------------------------------

A second transient in the same ngspice session stops the counter's d_cosim instance ("This VVP simulation has already run and can not be reused"). The benches that need the counter (count, load, beat and supply) are therefore scripts that run the code search on the matched core in one session and each whole-circuit transient in a session of its own. The d_cosim instance also has a default output delay of 1 ns besides the bridge delays, which is set to 10 ps.

Leaky pfets on the always-on supply
-----------------------------------

Standard 0.15 um pfets on ``avdd`` in the enable block and the clamps leaked 15 nA to 1.2 uA each at ff, 1.95 V and 125 C. Every pfet on ``avdd`` is now an hvt device at 0.18 um, and the enable block and both clamps draw 0.9 nA there.
