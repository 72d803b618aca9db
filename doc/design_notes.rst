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

Rings pulled each other through the shared rail
-----------------------------------------------

With the first 19 pF decap on ``vring`` the coupled count at typical read 100 against a free-running beat ratio of 97.96, an error of 2.04 counts against the limit of 2 (count bench at typical, schematic). The 20-period offsets in that run averaged 1.001% against 1.021% free running and swung from 0.95 to 1.06% over a beat. The rail impedance at the ring frequency is about 35 Ohm with 19 pF, so each ring's current pulses move the other ring's delay with their relative phase, which is injection pulling. The rail ripple was 25 mV peak to peak. Three changes were simulated at typical outside the benches. Splitting the rail into two RC-filtered branches (20 Ohm, 50 pF each) read 94 counts, worse. Adding 200 pF on ``vring`` cut the ripple to 3 mV and read 99 counts, with the 20-period offsets between 0.99 and 1.03%. A 2 nF decap did not settle before the count and was not conclusive. The header decap is now about 225 pF, and the count bench at typical reads 99 against a ratio of 97.99 (error 1.01 counts, schematic). The remaining pull of about 0.01 points has not been traced.

Counter never reset in co-simulation with a stopped clock
---------------------------------------------------------

A whole-circuit run at DUT code 1100 (no offset) gave no report at all in 3.9 us, where the counter must report 255 every 255 periods. The counter's flip-flops have asynchronous resets, and the reset input is low from time 0 while ``ref_clk`` is clamped low. d_cosim sets its inputs before the Verilog processes start waiting on them, so the reset never has a falling edge in simulation and the registers stay unknown until an edge of ``q`` defines them. With a constant ``q`` they never are. In silicon the reset is level-sensitive and the counter is reset. The co-simulation wrapper of the benches now ORs the reset with a start pulse over the first nanosecond, which gives it a falling edge. A bridge test with the clock starting only after the reset is released now reports 255 at 1.09 us, and the directed tests are unchanged. The counter's own reset test in Icarus, which is still to come, must also start with the reset low and no clock.

Time reversal in the Icarus shim
--------------------------------

A wake run at ss_cold printed four lines "Error: time reversal ... in Icarus Shim VPI!", where ngspice took a rejected step back by about 5 ps after Icarus had already advanced. The shim reports this and carries on with its own time a few ps ahead, which is negligible against a reference period of 6 ns, and the counts of that run agree with the free-running beat ratio. The bench scripts accept these lines and print their number as ``NAME_cosim_reversals`` beside the figures of each whole-circuit run.

Two mismatch samples lost at ss_cold
------------------------------------

In the first sign-off run, 2 of the 30 mismatch samples of the trim search at ss_cold gave no figure. Sample 23 stopped with "Timestep too small" at 172 ns in a DUT run, and sample 16 was refused because its log held the convergence warning "source stepping failed", which ngspice had recovered from. The bench scripts now pass over the warnings of convergence aids that give way to the next one, and rerun a deck once at half the time step when ngspice reports "Timestep too small". The other 58 samples placed every offset between 0.89% and 1.10% (codes 1 to 14).

Runs outside CI
---------------

These runs are the ``records`` make target, with the schematic and the counter's RTL.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - DUT code 1110 at typical (free-running offset -0.39%)
     - reports 255 and 255; the taken edges are 257 periods apart, so the counter saturates instead of reading a short count
   * - DUT code 1100 at typical (free-running offset 0.0003%)
     - no report before the reset fix above; after it, 255 three times, every 255 periods
   * - wake after 1 us of power-down at ss_cold, code 0111
     - counts 97 and 98 against a free-running beat ratio of 97.35, first valid count 1.28 us after the second release
   * - wake after 1 us of power-down at ff_hot, code 0111
     - counts 110 and 109 against a free-running beat ratio of 108.34 (error 1.66 counts), first valid count 0.85 us after the second release
