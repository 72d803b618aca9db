Design notes
============

Each entry is a failure met while designing, with its cause and the fix that the design now carries. Figures are from schematic simulations with estimated wire loads unless an entry says otherwise.

Trim step too large with a weak release stage
---------------------------------------------

The first ring drove the heavy node from a NAND2 of 4 um devices. One 9.25 fF unit moved the period by 0.74% at typical, so the trim step would have broken the 0.3% limit at every corner. The step is set by the drive resistance of the release stage against the whole period, because the light stages contribute nothing to the trim sensitivity. The NAND2 devices were raised to 28 um (nfet) and 20 um (pfet), and the last inverter that drives the NAND2 was widened to 4 and 8 um. The step is now 0.19 to 0.23% at typical (trim bench at typical, schematic) and about 0.21% at ss_cold for codes 6 to 9 (a shortened trim run, schematic).

Larger trim weights shrank behind a shared bit driver
-----------------------------------------------------

With one complement inverter per bit, the carry step from 0111 to 1000 was 6.7 ps against 8.7 ps for the least significant step. The ring's swing couples through the switch gates into the shared complement line, which a minimum inverter can't hold against eight switch gates, so the eight-unit weight was seen smaller than eight units. Every unit was then given its own two local inverters, and the steps between codes 6 and 9 became 8.8, 8.7 and 8.6 ps at typical. Each bit now has one driver pair of 2^k fingers of the unit driver instead, so every switch gate still sees the strength of one unit driver and the weights stay exact arrays of the unit, with 16 driver devices in place of 60.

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

In the first sign-off run, 2 of the 30 mismatch samples of the trim search at ss_cold gave no figure. Sample 23 stopped with "Timestep too small" at 172 ns in a DUT run, and sample 16 was refused because its log held the convergence warning "source stepping failed", which ngspice had recovered from. The bench scripts now pass over the warnings of convergence aids that give way to the next one, and rerun a deck once at half the time step when ngspice reports "Timestep too small". The other 58 samples placed every offset between 0.89% and 1.10% (codes 1 to 14). The bench scripts now fail on "source stepping failed" and on a transient operating point, which leaves the sampler's latches anywhere, rather than passing over them, and they keep the log of a failed attempt beside its retry. Both samples were run again on commit 6e9a0fa, the last with the first cut's circuits, whose search jumps from code 1000 to an estimate instead of walking one code at a time (all 30 samples at ss_cold, the same seeds). Sample 16 failed dynamic gmin, true gmin and source stepping again in its DUT run at code 1000 and fell back to a transient operating point, which that commit's scripts passed over, and gave code 0101 at 1.061%. Sample 23 visited codes 1000, 1010 and 1011 without a step failure and gave code 1010 at 1.047%, so the failed step of the first run was most likely in its run at code 1001, the one code of the walk that the jump skips. No other sample of that run needed a transient operating point. In the CI run of commit 7f83732 on the present circuits every one of the 60 samples gave a figure with no retry, between 0.885% and 1.121%.

Offset spread dominated by the light stages' pfets
--------------------------------------------------

The first ring's 60 mismatch samples at ss needed trim codes 1 to 14, and the sigma of the DUT less reference offset at code 1000 was 0.74% at ss_cold and 0.45% at ss_hot (30 fixed-seed samples each, rings alone, schematic), against 0.35%. Each device's threshold was shifted by one sigma of the kit's mismatch model in turn, by altering the ``delvto`` of its inner BSIM4 instance in a rings-alone run, and the contributions were added in quadrature. The light stages' pfets gave 0.60% of the 0.63% total at ss_cold, their nfets 0.17% and the last stage 0.09%, while the release stage, bank, known load and tap buffer together gave under 0.04%. Stage nine alone moved the period by 0.30% per sigma, because its 2 um pfet drove the 4 um by 8 um last stage. Light stages of 3 um and 12 um at 0.53 um brought the sigma to 0.255% and 0.160%, but raised the active current at typical from 0.48 mA to 0.94 mA, over the 0.8 mA limit, since the ring current follows the light stages' width at a fixed length.

Light stages of 1.9 um and 7.6 um at 0.525 um, with the last stage equal to the others, hold the active current at 0.706 mA at typical and the sigma at 0.316% at ss_cold and 0.229% at ss_hot over the same 30 seeds, with chosen codes 5 to 10 and a code margin of at least 5. A first try with 2 um by 8 um stages and the release stage at 26 um and 18 um met the current and the sigma but gave a largest step of 0.311% at ss_cold, because the smaller last stage slowed the edge into the release gates and the heavy node lost fixed load. The release nfets are now 32 um and the pfet on ``s10`` 22 um, while the release pfet, which only holds the heavy node high while the ring is stopped, is 2 um. Uniform widening at 0.5 um also gave 393 MHz at ff_cold, over the 380 MHz budget, which the longer channel corrects.

Merged bank switches were not exact at ss
-----------------------------------------

Each bit's switch drivers are one inverter pair of 2^k fingers of the unit driver, which gave the same offsets as one driver pair per unit within 0.003 points at tt and ss_cold. Writing each bit's switches the same way was also tried. It matched at tt but not at ss_cold, where the kit's corner threshold shift depends on a device's total width, so a merged switch had less resistance than its units and the larger weights grew by about 0.8% (carry step 0.255% against 0.250%). The switches first stayed one device per unit. Each bit is now one unit (switch pair, plate discharge and plate) written with ``m`` and ``mult`` of 2^k on one plate net, so every copy keeps the unit's width and the kit's corner shift, and the mismatch is that of 2^k parallel units. It gave the offsets of the per-unit bank within 0.0003 points at typical and 0.00002 points at ss_cold (trim bench, schematic, on commit 1506750 with the bank alone changed), with 28 devices a bank in place of 61.

Known load below its window at ss_cold
--------------------------------------

With the first ring and its load of two 1.5 um by 0.8 um gates, the free-running shift at code 1000 and ss_cold was 0.212 points, under the 0.22 point budget (rings alone, schematic). With the present ring a gate pair of 1.4 um by 0.8 um gives 0.232 to 0.273 points over the five corners (rings alone, code nearest 1%, schematic).

Trim steps at ff_cold scatter with the time step
------------------------------------------------

At ff_cold (338 MHz) the steps between adjacent codes read 0.173 to 0.220% at a 20 ps time step, while a 10 ps step gave 0.191 to 0.201% on the codes tried. About 0.02 points of the scatter is numerical. At ss_cold the offsets at codes 7 and 8 moved by at most 0.0015 points from 20 ps to 10 ps, and by 0.01 to 0.03 points at 30 and 40 ps, so no longer time step is used.

Ring frequency followed the source of its release input
-------------------------------------------------------

The first rings-alone runs drove each ring's release input from a pin source through 1 kOhm, while the macro drives it from the enable block. A ring's offset from those runs was 0.889% at code 1000 and typical, but both rings running in the macro gave 0.808%, as did each ring alone in the macro (wide headers, 1.2 us runs, schematic). With a 10 Ohm source the reference period moved by 0.27%. The heavy node couples into the release gates of the NAND stage through their overlap, so the release line bounces at every edge of the heavy node by an amount set by whatever drives it, and the two rings' release lines are loaded differently in the macro. Each ring now drives its release gates from its own two-inverter buffer on its rail. With it, the offset from a 1 kOhm and a 10 Ohm source differed by 0.003 points, and the coupled offset (0.870%) lay within 0.01 points of the rings-alone one (0.878 to 0.881%).

Rings alone saw a higher rail than in measure mode
--------------------------------------------------

A ring running alone draws only its own current through the joined headers, while in measure mode both rings do. The reference carries about 4.5 more trim units than the DUT, so the two rings' currents differ by about 16 uA, and a ring alone sees its rail higher than the other ring alone by 16 uA times the headers' parallel resistance. With two 200 um headers (13 Ohm in parallel at ss_cold) and 0.23 points per mV at ss_cold, that put about 0.05 points, 5 counts, between the rings-alone offset and the count. Each header became a 200 um precharge switch and an 800 um main switch (2.6 Ohm in parallel at ss_cold, about 0.01 points). The main switch closes only once the rail detector has tripped, so it added at most 3.7 mA to the wake peak, which the precharge switch still sets (20.9 mA at typical), and the headers drew 153 nA of the 161 nA power-down current at ff_hot. In the first whole run with these headers the first valid count at ss_cold read 111 against a free-running beat ratio of 108.82, an error of 2.18 counts against the limit of 2, while the other corners read 0.60 to 1.39 counts (count bench, schematic). The main switch is now 1800 um (1.3 Ohm in parallel at ss_cold), which halves the term again and about doubles the headers' power-down leakage.

Rings released before their rails were up
-----------------------------------------

The first enable detected each rail with an inverter on ``avdd``, which trips near 70% of ``avdd``. At ss_cold and ff_cold the rings were released before their rails reached 95%, at ff_cold at 72% of ``avdd`` and 17 ns early. The headers settle with a tail of about 5 ns (43 Ohm at ss_cold and 65 Ohm at ff_cold for 200 um into 114 pF), so the last few percent take 15 to 20 ns. Each rail now has a detector that compares the rail with ``avdd`` through two lvt pfets of 1.5 to 1 width on equal long-channel sinks, which trips within 30 to 75 mV of ``avdd`` at every corner and sets a latch, followed by a settling delay of two current-starved stages. The releases came 10 to 28 ns after the rails reached 95% (wake decks of the enable at the five corners, schematic). The smaller enable block described below keeps these detectors.

A short low pulse on en skipped the settling delay
--------------------------------------------------

Without further care a 0.5 ns low pulse on ``en`` at ff_hot brought the DUT release back 0.3 ns after ``en`` returned, because the pulse cleared the latch but not the delay stages. A clear stretch now asserts the clear at once when ``en`` falls and releases it over a few ns, and every latch and delay stage is cleared from it. A 0.5 ns and a 2 ns pulse at ff_hot and ss_cold restart the whole sequence.

Rail join too narrow
--------------------

A join of 1800 um of hvt pfet left a mean ``vdut`` less ``vref`` of 0.040 mV at typical and 0.033 mV at ss_cold in measure mode, over the 0.03 mV row. The join is now 4000 um (1.27 Ohm at ss_cold) and the difference is 0.014 to 0.023 mV at the five corners. A standard-threshold pfet was only about 15% lower in resistance and leaked 300 uA at ff_hot from the running DUT rail into the discharged reference rail in stress.

An hvt pfet size that leaks at ss_hot
-------------------------------------

The first whole run read 607 nA of power-down current at ss_hot, over the 500 nA limit, against 161 nA at ff_hot and 1 nA at typical (idd bench, schematic). The operating point of the enable block in power-down at ss_hot put 600 nA through the weak pullup of the clear stretch, an hvt pfet of 0.42 um by 0.5 um with its gate at ``avdd``. A sweep of the kit's ``pfet_01v8_hvt`` with its gate off at ss 1.6 V 125 C gave 602 nA for exactly that size and 10 to 15 pA for 0.42 um by 0.18, 0.25, 0.35 and 1 um and for widths of 0.55 to 1 um at 0.5 um, so the model of that one size is faulty there. The pullup became 0.42 um by 1 um, and the smaller enable block described below uses no device of the faulty size.

Enable block too costly to simulate
-----------------------------------

The enable block held 111 transistors, 29% of the macro's devices, and every whole-circuit transient evaluates them at every time step although the block sits still once the rings run. It now holds 52. Both rail detectors share one bias branch, and each sink follows its own rail's enable instead of an arming stage, which raises the active current at typical from 0.707 to 0.724 mA. Each ready latch is a keeper pfet on the detector output, which held through a 100 mV step of ``avdd`` in 1 ns, each settling delay is one current-starved stage (9 ns from latch to release at ff_cold, 33 ns at ss_cold), and the clear stretch is set from ``en`` directly. In a stress deck of the macro at ss_cold the first version of the smaller block opened the join 5.0 ns after ``stress`` rose, against 3.2 ns with the old block, because the reference latch was cleared only through the precharge gate driver. An added nfet now clears that latch from ``stress``, and the join opens after 3.5 ns.

With the smaller block the operating point of the rings-alone fixture at ff_cold failed dynamic gmin, true gmin and source stepping for 13 of the 16 trim codes and fell back to a transient one, which the benches refuse. The old block had needed true gmin stepping there. Nodesets on the ready latches and on every logic node of the block did not help, and neither did more gmin or source steps, a larger ``itl1`` or ``rshunt``. Without the join gate's wide pullup every code converged, which points at the loop through ``vref`` that the join and the reference release close. Holding the join gate at 0 V with ``.ic`` let every code converge, but at ff_cold into the state with both ready latches clear, so the rings were released 36 ns into every run. The fixture now holds the join gate and both latch outputs at 0 V for the operating point with ``.ic`` and releases them for the transient, where their settled levels are within a few nanovolts of that. Dynamic gmin stepping then completes for every code at the five corners and at ff_rc_high_cold with both rings released at once, and the ring frequencies are unchanged to the printed digit (op decks and ring bench on the rings-alone fixture, schematic).

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - Result
   * - idd bench, five corners
     - rails at release 99.976% or more, release 13.2 ns or more after 95% (ff_cold), wake peak at most 20.8 mA (tt), power-down current 313.6 nA at ff_hot, rail difference at most 0.022 mV
   * - count bench, ss_cold and ff_hot
     - error 1.80 and 0.69 counts, 0.80 and 0.31 after stress, first valid count 0.99 and 0.57 us after wake and 1.22 and 0.76 us after stress, reference rail in stress 0.03 and 0.12 mV
   * - low pulses of 0.5 and 2 ns on ``en`` at ff_hot and ss_cold, macro decks outside the benches
     - both rings stopped and were released again in sequence, each on a rail above 99.9% of ``avdd``

CI over its CPU budget
----------------------

The first CI run of the stress-mode macro (commit 7f83732) took 4.48 CPU-hours and 42 minutes on 8 cores against 3 hours and 30 minutes. Its whole-circuit runs cost about 3.5 CPU-minutes a simulated microsecond, where the plan allows 2. Every step is held at 20 ps by the period error above, and every one of the macro's 370 transistors is evaluated at each of the 3.6 Newton iterations of a step, whether it switches or sits still. Removing the enable block from a 300 ns deck (a timing experiment only) saved a third of its run time, and the counter's co-simulation costs about 7%.

The following were tried on a 300 ns whole-circuit deck at typical and on rings-alone runs at code 1000, typical and ss_cold, and the last two on the trim and count testbenches, with the compared runs side by side on the 8 cores (schematic).

.. list-table::
   :header-rows: 1

   * - Change
     - Run time
     - Effect on the figures
     - Kept
   * - ``trtol`` of 7 in the whole-circuit runs (ngspice's ``xtrtol``), where the counter's XSPICE devices otherwise force 1
     - 28% less over 1.4 us at typical
     - mean coupled offset over 0.4 to 1.39 us 0.83874% against 0.84166%, 119.23 against 118.81 counts (0.41 counts); at ss_cold both counts 110 against 111 (free-running ratio 109.30), because the beat lengths of 110.01 and 110.99 reference periods lie on either side of a count
     - yes, since the rings-alone runs that give every free-running offset already run at 7
   * - beat bench noise held for 50 ps instead of 20 ps, white level unchanged
     - beat run 302 s against about 1100 s, at 20 ps every new sample cut the time step to a few ps
     - counts 95, 94, 95 and 95 at typical in both
     - yes
   * - device bypass (``bypass=1``)
     - 15 to 20% less
     - offset at code 1000 moved by 0.013 points at typical and 0.012 at ss_cold, and by 0.005 to 0.009 points with ``reltol`` at 1e-4 or 3e-4
     - no
   * - time step of 25 ps
     - 12% less rings alone, 22% less whole-circuit
     - offset at code 1000 moved by 0.005 points at typical
     - no
   * - period averaged from the 2nd to the 12th rising edge instead of the 4th to the 14th
     - 2 of 14 periods less in every rings-alone run
     - offset moved by 0.0019 points at typical; windows starting at edges 3 and 6 moved it by 0.0004 and 0.0016, so 10 periods at 20 ps resolve the offset to about 0.002 points and no shorter settling can be shown unchanged within 0.001
     - no
   * - each trim bit as one unit device with ``m`` and ``mult`` of 2^k (28 devices a bank instead of 61)
     - trim bench at typical 165 s against 195 s
     - offsets of every code within 0.0003 points at typical and 0.00002 points at ss_cold
     - yes
   * - the enable block in 52 devices instead of 111, with the bank above (245 simulated transistors instead of 370)
     - trim bench at typical 110 s against 195 s, count bench at typical 309 s
     - offsets of every code within 0.001 points at typical, counts and rows as listed under the enable block
     - yes

With all the kept changes the clean-clone CI run of commit 7cd3ba3 took 2.22 CPU-hours and 19 minutes on 8 cores (7932 s of ngspice: load 1986 s, count 1498 s, trim_search 1320 s, supply 1266 s, the trim fault 673 s, trim 601 s, beat 268 s, idd 163 s, ring 81 and 76 s), within the plan's 3 CPU-hours and 30 minutes. On a 2-core machine that CPU time alone amounts to about 67 minutes (not run there).

Count read high against rings alone on their own rails
-------------------------------------------------------

At commit 8a8005b the first valid count at ss_cold read 110, and 111 after 1 us of stress, against a free-running beat ratio of 109.20, and every other corner run read about one count high as well. The count agreed with the analog ``ref_clk`` edges, so the beat itself was long. With the same circuits, the rings-alone runs of the count bench put the DUT rail at 1.59958 V and the reference rail at 1.59953 V, each ring drawing only its own current through the joined headers, while in the coupled run both rails sat at 1.59923 V (ss_cold, code 1000, schematic). The reference side draws more because it carries the clock buffer and the sampler, so the two rings alone saw rails 0.05 mV apart, about 0.01 points of offset at 0.22 points per mV.

Each ring alone is now run once more at the chosen code with ``avdd`` lowered by the drop that the other ring makes on its rail, which is that rail in the other ring's own run less its level with both rings stopped. The network from ``avdd`` to the rails is linear at these currents, so this puts each rail where the coupled run has it (1.59923 and 1.59922 V at ss_cold, against 1.599237 and 1.599225 V in a coupled run of the same circuits). The free-running offset at ss_cold became 0.9045% (110.56 counts), and the two count errors 0.56 and 0.44 counts. Every bench that compares counts with free-running offsets (count, load, beat and the model's agreement) takes these joint-rail runs. The trim search and the supply bench leave them out, because the trim window and the supply step's move need no offset finer than about 0.01 points. The trim bench's steps and the ring bench's frequencies still come from each ring on its own rail, since a step compares two codes of the same ring.

Rings pulled through the joined rail
------------------------------------

The count bench prints the count that the coupled run's own mean tap periods predict over the beats that the counter measured, less the count that the free-running offset predicts. Cut runs at ss_cold found where the rest of the difference goes. Each runs the rings-alone search and a coupled run of the core fixture for about three beats, with no counter, and replaces one part of the path with an ideal element in every one of its runs (``benches/pulling_probe.py``, the ``pulling_cut`` runs of the ``records`` make target, on the circuits of commit 8a8005b). The figure is the coupled count less the free-running one, with its sign, so a positive figure is a beat lengthened by the coupling.

.. list-table::
   :header-rows: 1

   * - Cut (ss_cold unless named)
     - 20 ps step
     - 10 ps step
     - 5 ps step
   * - none
     - -0.22
     - -0.13
     - -0.17
   * - each rail on an ideal supply, join open
     - +0.11
     - +0.02
     -
   * - join open, each ring on its own header
     - +0.02
     - -0.04
     -
   * - ``avdd`` without the pin's 0.5 Ohm
     - -0.19
     -
     -
   * - clock buffer on an ideal supply
     - -0.08
     - -0.12
     -
   * - sampler and clock buffer held still, taps loaded by capacitors
     - -0.16
     - -0.20
     -
   * - sampler clocked from an ideal source
     - -0.13
     - failed ("timestep too small")
     -
   * - none, ff_cold
     - +0.16
     - -0.03
     - -0.07
   * - each rail on an ideal supply, ff_cold
     -
     - -0.01
     -
   * - join open, ff_cold
     -
     - -0.02
     -
   * - none, tt
     -
     -
     - 0.00

Only the cuts that open the joined rail remove the coupling, so the rings pull each other through the rail that the join makes common. At 5 ps it is about 0.17 counts at ss_cold, 0.07 at ff_cold and none at typical. The headers and the join hold that rail's impedance near 1 Ohm at the ring frequency, where the 228 pF of decap is about 4 Ohm, so more decap barely moves it, and wider headers would double their power-down leakage. The circuit is therefore left as it is, with the coupling at about a third of the 0.5-count row.

The cuts that keep the join differ from one another by no more than the step changes them. At a 20 ps step the rings-alone and the coupled runs carry period errors that do not cancel, because the coupled run's steps follow the edges of both rings. This moved the figure by about 0.1 counts at ss_cold, and by 0.5 counts in the count bench at ff_cold, where the period is 3 ns. The count bench now runs its joint-rail runs and its coupled run at a largest step of a 300th of the reference period where that is under 20 ps (10 ps at ff_cold, 14 ps at typical), and its pulling figure at ff_cold fell from 0.49 to 0.12 counts and at typical from 3.17 to 0.07. The 3.17 was a fault of the first figure, which averaged from the first taken edge after the wake. That edge is no beat edge when ``q`` rises as its clamp releases, so the figure now takes the beats that the counter measured for its reports.

Counter missed setup at the slow corner
---------------------------------------

Through the kit's stock flow on sky130hd at 2.5 ns, ss_100C_1v60 and a 5% derate, the counter of commit 8a8005b missed setup by 0.13 ns on ``quiet[4]`` to ``quiet[3]``, a path of a ``dfrtp_1`` and three gates. With this project's flow configuration the same RTL reported -0.122 ns at global route and met setup by only 0.029 ns once routed, and its synthesised netlist missed by 0.25 ns. At the slow corner a ``dfrtp_1`` takes 0.81 ns from clock to Q and 0.27 ns of setup, which leaves room for about two gates. The counter now registers every compare, carry and load select a cycle ahead from the value that its register takes at the next edge. The hold-off counts in a 9-bit Johnson code, so a step is a shift and its end decodes from two bits, and each bit of the period count toggles on a registered carry. Its latency and its behaviour at the pins are unchanged (25 directed cases, the bridge test at 1.6 and 1.95 V, and 2.4 million cycles side by side with the old RTL with random beats, bubbles, ``en`` and ``stress``, run outside the project's tests). The flow's adder and half-adder cells put a third cell on the carry and edge-detect paths, so the flow maps no adders. The routed counter meets setup by 0.38 ns and hold by 0.19 ns (``flow`` bench), with at most two logic cells between flip-flops besides buffers that the flow inserts, in 50 flip-flops instead of 33.

Generator width is per finger
-----------------------------

The bank's bit drivers were first drawn with the schematic's width and finger count given to the MOSFET generator (``w 0.84 nf 2`` for bit 1), and LVS failed on every driver but bit 0's, because the generator takes ``w`` per finger while the schematic's ``w`` is the total. The drivers are now drawn with the schematic's width divided by its fingers. The ring's wide devices (the 32 um release nfets, the 22 um and 8 um pfets) are drawn in 8, 8 and 2 fingers of the same total width, which LVS merges into the schematic's single devices.

Port labels inside a strap's port
---------------------------------

A pin label placed on a supply strap that was already a port took the strap's port class and use away (``port 4 nsew`` with no class in the written ``.mag``), and Magic printed "Exactly one label may be present under the cursor box". LVS still matched. The block scripts now make the strap ports first, before the pin labels that sit over them.

Bank wiring raised the trim step on the extracted core
------------------------------------------------------

The schematic gives each bit of a bank one plate net, so the drawn array joins a bit's units, spread about the array's centre, with metal2 joins and metal4 lanes. With the lanes and switch wiring every unit switches 12.64 to 12.77 fF in the extraction against 9.25 fF of MIM at cap typical, alike for all four bits within 1% and for both banks within 0.02 fF. Each heavy node carries about 49 fF of wiring in all (32 fF of it the bank's node tracks and switch gates, 14 fF inside the ring) against the 12 fF estimate. On the extracted core the rings run at 141.9 to 293.0 MHz (DUT) over the five corners against 162.4 to 335.7 MHz on the schematic (``ring`` bench of ``signoff/core.toml`` in the CI run of commit 2e16227), and the largest trim step is 0.301% at ss_cold and 0.304% at ss_hot, over the 0.3% limit, against 0.282% at typical and 0.234 to 0.260% at the fast corners (``trim_extracted`` run of ``records/core_records.toml`` at the five corners, on the circuits and the layout that commit 2e16227 draws). The largest steps lie between codes 0000 and 0001, where the ring is fastest. This is the first attempt at the drawn core. The macro's benches therefore still simulate the schematic core, and the drawn core is listed in ``signoff/pending``. Shorter joins need a plate net for each unit or pair of units in the schematic, and a smaller step needs a stronger release stage.

The second attempt took the stronger release stage, because the bank wiring is shared by the common-centroid array and shortening it would need a plate net for each unit. The sizes were chosen on copies of the extracted netlist with only the NAND2 widths scaled (ss_hot): 36 and 25 um gave 0.279%, 38 and 26 um 0.271%, 40 and 28 um 0.259%. The NAND2 nfets are now 38 um (eight 4.75 um fingers) and the pull-up 26 um, which grow the ring cell upward into space it already had. The same drive lowers the known-load shift, which would have fallen to about 0.21 points at ss_cold, so the known load's gate pair went from 1.4 um by 0.8 um to 1.4 um by 1 um. On the extracted core the largest trim step is then 0.249% at typical, 0.267% at ss_cold, 0.270% at ss_hot, 0.227% at ff_cold and 0.206% at ff_hot, the free-running known-load shift at code 1000 is 0.232 to 0.273 points, and the rings run at 140.1 to 289.6 MHz (DUT) and 138.9 to 287.4 MHz (reference) (``trim_extracted`` of ``records/core_records.toml``, the ``ring`` bench of ``signoff/core.toml`` and a rings-alone deck with ``tload`` low and high, at the five corners, on the merged extraction of the drawn core). The active current at typical rose from 0.732 to 0.760 mA on the extraction (``idd`` bench), against its 0.8 mA limit.

The macro's benches on the extracted core
-----------------------------------------

The count and load benches were run once on the extracted core, with the enable, headers and join as schematics and the counter's RTL, at the five corners (``count_extracted`` and ``load_extracted`` runs of ``records/kinbeat_extracted_records.toml``, on the circuits, layout and benches of commit ce878e9).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, free-running offset
     - Count error, first and after stress
     - Pulling
     - Count time
     - Known-load shift, error
   * - tt
     - 1000, 0.937%
     - 0.30, 0.30 counts
     - 0.09 counts
     - 0.53 us
     - 0.260, 0.0011 points
   * - ss_cold
     - 1000, 0.980%
     - 0.07, 0.07 counts
     - 0.03 counts
     - 0.72 us
     - 0.229, 0.0008 points
   * - ss_hot
     - 1000, 0.998%
     - 0.78, 0.22 counts
     - 0.01 counts
     - 0.74 us
     - 0.245, 0.0017 points
   * - ff_cold
     - 1000, 0.881%
     - 0.57, 0.57 counts
     - 0.47 counts
     - 0.40 us
     - 0.270, 0.0006 points
   * - ff_hot
     - 0111, 0.998%
     - 0.17, 0.17 counts
     - 0.18 counts
     - 0.46 us
     - 0.257, 0.0023 points

Every row that these benches print holds on the extracted core, but the pulling figure at ff_cold (0.47 counts) comes close to its 0.5-count row, where the schematic read 0.12. The runs cost about twice the schematic's: 3081 s for the count bench and 3896 s for the load bench over the five corners, against 1414 s and 1501 s in the CI run of commit 2e16227, with ten runs sharing the 8 cores. Moving every bench of the macro onto the extracted core would therefore take CI past its 3 CPU-hours unless the coupled runs are made cheaper.

Extraction written finger by finger
-----------------------------------

Magic writes every finger of a multi-finger transistor and every MIM unit as its own device, so the extracted core held 432 devices where its schematic holds 171 instances (the NAND2 release stage alone is 24 fingers a ring, each bank 15 unit trios). ngspice evaluates each of them at every Newton iteration, which is most of the extra cost above. ``layout/merge_parallel.py`` now writes Magic's netlist again with the devices that share model, size and nets as one instance with ``m`` and ``mult`` (the kit's mismatch of that many devices, as the schematic writes it), their junction areas and perimeters averaged, and every wiring capacitor kept. ``make extract`` runs Magic's extraction through ``signoff extract`` on ``layout/extract.toml`` and then the merge, and both configurations simulate the merged netlist (their ``extracted`` key), which signoff matches against the schematic again. The first version averaged the junctions of fingers whose drain and source are exchanged without swapping them, and the ring frequencies moved by 0.02%. With the swap, the ring bench at typical gives 210.032 and 208.077 MHz on both netlists, and takes 12.1 s of CPU instead of 20.1 s (runs side by side on this machine, commit 3afaaa1 with the merge). The count bench at ff_cold then took 404 s on the merged extraction against 388 s on the schematic in the CI run of commit 2e16227.

CI over its budget on the extracted core
----------------------------------------

The first clean-clone CI run with every bench of the macro on the extracted core, the model, the telegraph-trap estimator and the logic benches (commit b6a1deb) took 3.40 CPU-hours and 33 minutes on 8 cores, against 3 hours and 30 minutes. Its largest parts were the trim search (3183 s of ngspice over 60 samples), the load and count benches (2513 and 2141 s) and the supply bench (1419 s), and the fault runs added 6 minutes at the end, where the trim-weight fault reran the trim bench at five corners two at a time. The two configurations and the tests had also run side by side on all 8 cores at the start, which slowed every run there. Half of each trim-search sample was the two joint-rail runs at its chosen code, which move an offset by about 0.01 points, far inside the trim window, so the trim search and the supply bench, which takes only a code and a beat length from its search, now leave them out. The model's agreement at typical takes its offset from the rings-alone runs of its own search and runs its reference slew run beside the coupled run, so the bench and its sampler-clock fault take about half the time, and the core's configuration now runs on two cores beside the macro's. The clean-clone CI run of commit 4794d2c then took 2.54 CPU-hours and 24 minutes on 8 cores, with the trim search at 1532 s and the two slower faults at 581 and 206 s, the run of commit 813f054, with the same figures, took 2.41 CPU-hours and 23 minutes, and the run of commit 6eb6adc, again with the same figures, 2.59 CPU-hours and 25 minutes. The run of commit 6eb6adc was repeated on a clean clone held to two cores with ``taskset -c 0,1``, where the core's configuration, the macro's and the tests share the two cores. It passed with the same figures in 79 minutes and 2.50 CPU-hours, and its longest single bench run, the load bench at ss_cold, took 9.4 minutes against its 90-minute time-out. The clean-clone run of commit e6e632a, after a records run, a test and documents were added, gave the same figures with 157 tests in 2.65 CPU-hours and 26 minutes on 8 cores. The run of commit 9ac2f0d, which changed only the records target, gave the same figures again but took 3.01 CPU-hours and 29 minutes, with most benches 12 to 24% slower in ngspice time than in the run of 6eb6adc. After changes to documents alone, the runs of commits 30b50b1 and 1183468 gave the same figures in 2.93 CPU-hours and 28 minutes and in 3.28 CPU-hours and 31 minutes, with the count, load and supply benches at 1917, 2496 and 1070 s of ngspice in the first and 2322, 2749 and 1579 s in the second. The seven runs of these benches thus spread from 2.41 to 3.28 CPU-hours on this machine, and the budget is missed. The coupled runs of the load, count and supply benches, 56% of the CPU time of the run of 1183468, are where a cut of about a third must come from, so that the slowest run stays about 10% under the budget.

Offset spread on the first extraction
-------------------------------------

The first trim search on the extracted core, before the release stage was widened, read a sigma of 0.366% for the offset at code 1000 over the 30 samples at ss_cold, over the 0.35% row, against 0.295% on the schematic in the CI run of commit 2e16227. The kit's mismatch of a merged instance goes with its total area, as the schematic's ``mult`` does, so the merge is not the cause, but the extracted netlist draws every device's mismatch in another order, so the 30 samples differ from the schematic's and the figure carries a sampling error of about 13%. The cause was not separated further. With the widened release stage the same search reads 0.340% at ss_cold and 0.227% at ss_hot (trim search of ``signoff/kinbeat.toml`` at ss_cold, and the CI run of commit 813f054), so the row holds with little margin.

Counter model copied from the RTL
---------------------------------

The first model of the counter's rules stepped every register of the RTL once a cycle, so the logic bench only compared the RTL with a copy of itself. It is now written from the rules the datasheet states (taken edges 16 or more periods after the previous edge of ``q``, counts between taken edges, a report three periods later, saturation at 255, the first interval after a release discarded), and it agrees with the RTL on the bench's 349 reports and on 20,150 further streams against the old copy. The hold-off fault still fails 94 of the 349 reports.

Trim procedure never ran in CI
------------------------------

The model bench printed the count-only trim procedure at the slow corners, but its only row, the model's agreement, binds at typical, so signoff ran the bench at typical alone and the procedure's figures never appeared in a sign-off run (commit b6a1deb). Two rows of the project's own now hold the procedure at ss_cold and ss_hot: every one of the 30 parts between 0.8 and 1.2%, and none with a DUT slower than the reference.

Telegraph levels split in the wrong place
-----------------------------------------

The estimator first split the count trace into its two levels with Otsu's threshold on the count histogram. With the specification's trap (capture 2.5 ms, emission 405 ms) the free level holds only about 0.6% of the samples, and Otsu's threshold fell inside the busy level, between its two quantised counts. The levels are now split with the minimum-error threshold of Kittler and Illingworth ("Minimum error thresholding", Pattern Recognition, 1986), which weighs each level by its own share and spread, and the states are then separated with hysteresis at the thirds between the two levels. The time constants came out 7 to 8% long from the mean dwell times alone, because a dwell is seen in whole 20 us samples, so they are corrected for sampling a two-state process every 20 us (short tests of the estimator).

Slew of a stage from a control block
------------------------------------

``meas tran ... deriv`` failed inside an ngspice control block, so the model's block runs could not take the slew of a ring stage at its switching point that way. The deck now takes the derivative as a vector of its own (``deriv(v(node))``) and finds its value where the node crosses half the supply, on the sixth rising and falling edges.

Sampler-clock fault drawn too close
-----------------------------------

The first drawing of the sampler-clock fault, which moves the sampler's clock from the reference tap buffer to the DUT one in the layout as in the schematic, broke metal2 and metal3 spacing rules. The moved run was drawn again, and the patched layout then passed DRC and LVS in the core's configuration before its extraction was simulated.

Runs outside CI
---------------

These runs are the ``records`` make target, with the schematic and the counter's RTL. They were made on the circuits and benches of commit 6e9869a, except the three at ff_rc_high_cold, which were made on commit 42804c7, whose rings-alone fixture holds the join gate and the ready latches for the operating point. At every other corner of these runs the operating point converged without that hold, and the hold leaves the ring frequencies unchanged to the printed digit.

Counts at fixed codes and after power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - DUT code 1110 at typical (free-running offset -0.400%)
     - reports 250 and 250, the beat ratio of the offset's magnitude (250.2), so a DUT ring slower than the reference reads as a long beat
   * - DUT code 1100 at typical (free-running offset 0.0023%)
     - reports 255 and 255, saturated
   * - wake after 1 us of power-down at ss_cold, code 1000 (beat ratio 109.20)
     - first valid count 111 (1.80 counts) 1.00 us after the second release, 110 (0.80 counts) 1.22 us after 1 us of stress
   * - wake after 1 us of power-down at ff_hot, code 0110 (beat ratio 93.69)
     - first valid count 94 (0.31 counts) 0.57 us after the second release, 94 (0.31 counts) 0.76 us after 1 us of stress, reference rail at most 0.116 mV in stress

The first cut, with both rings on one rail, had read 110 and 109 against 108.34 (1.66 counts) at ff_hot after power-down.

Crossings
~~~~~~~~~

The ring, trim and idd testbenches were run once at five crossings of the specified ranges. The crossings are ff at 1.6 V and 125 C with res and cap low (ff_1v6_hot), ff at 1.95 V with res and cap high at -40 C and 125 C (ff_rc_high_cold, ff_rc_high_hot), and ss at 1.6 V with res and cap low at -40 C and 125 C (ss_rc_low_cold, ss_rc_low_hot). Every row holds at every crossing, and at each one the offsets of codes 0 to 15 bracket 1%.

.. list-table::
   :header-rows: 1

   * - Crossing
     - DUT, reference (MHz)
     - Largest step
     - Code nearest 1%
     - Wake peak
     - Rail at release
     - Power-down
     - Rail difference
   * - ff_1v6_hot
     - 188.79, 187.44
     - 0.209%
     - 6 (1.092%)
     - 10.0 mA
     - 99.987%
     - 199 nA
     - 0.011 mV
   * - ff_rc_high_cold
     - 334.33, 331.23
     - 0.279%
     - 8 (0.938%)
     - 14.2 mA
     - 99.980%
     - 4 nA
     - 0.025 mV
   * - ff_rc_high_hot
     - 257.94, 255.65
     - 0.259%
     - 8 (0.893%)
     - 16.7 mA
     - 99.975%
     - 314 nA
     - 0.016 mV
   * - ss_rc_low_cold
     - 173.12, 171.86
     - 0.214%
     - 7 (0.926%)
     - 10.9 mA
     - 99.992%
     - 0.3 nA
     - 0.011 mV
   * - ss_rc_low_hot
     - 163.08, 161.90
     - 0.213%
     - 7 (0.922%)
     - 13.3 mA
     - 99.993%
     - 12 nA
     - 0.010 mV

Each ring was released 13.2 to 42.7 ns after its rail reached 95% of ``avdd``.

The count testbench was run at ff_rc_high_cold, the crossing with the fastest rings and the largest trim step. It took code 1000 at a free-running offset of 0.938% (beat ratio 106.59) and read 108 after the wake (1.41 counts, 0.34 us count time, first valid count 0.46 us after release) and 108 after 1 us of stress (1.41 counts, 0.51 us after stress fell), with the reference rail at most 0.034 mV during the stress.

The same benches were run again at the same crossings on the merged extraction of the drawn core, with the widened release stage and the enable, headers and join as schematics (``ring_crossing``, ``trim_crossing``, ``idd_crossing`` and, at ff_rc_high_cold, ``count_crossing`` of ``records/kinbeat_extracted_records.toml``, on commit f695649). Every row still holds, and at each crossing the offsets of codes 0 to 15 bracket 1%.

.. list-table::
   :header-rows: 1

   * - Crossing
     - DUT, reference (MHz)
     - Largest step
     - Code nearest 1%
     - Wake peak
     - Rail at release
     - Power-down
     - Rail difference
   * - ff_1v6_hot
     - 162.66, 161.46
     - 0.220%
     - 7 (0.926%)
     - 10.2 mA
     - 99.986%
     - 199 nA
     - 0.014 mV
   * - ff_rc_high_cold
     - 288.63, 285.98
     - 0.273%
     - 8 (0.930%)
     - 14.3 mA
     - 99.980%
     - 4 nA
     - 0.027 mV
   * - ff_rc_high_hot
     - 224.12, 222.22
     - 0.249%
     - 7 (1.074%)
     - 17.1 mA
     - 99.981%
     - 314 nA
     - 0.021 mV
   * - ss_rc_low_cold
     - 147.24, 146.15
     - 0.222%
     - 7 (0.931%)
     - 10.8 mA
     - 99.990%
     - 0.3 nA
     - 0.013 mV
   * - ss_rc_low_hot
     - 140.57, 139.52
     - 0.225%
     - 7 (0.943%)
     - 13.6 mA
     - 99.993%
     - 12 nA
     - 0.013 mV

Each ring was released 13.2 to 42.6 ns after its rail reached 95% of ``avdd``. At ff_rc_high_cold the count bench took code 1000 at a free-running offset of 0.923% (beat ratio 108.35) and read 108 after the wake (0.35 counts, 0.39 us count time, first valid count 0.75 us after release) and 108 after 1 us of stress (0.64 us after stress fell), with the reference rail at most 0.040 mV during the stress and 0.02 counts of pulling.

Ageing of the DUT ring alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every pfet of the DUT ring was given a larger threshold magnitude by adding to the ``delvto`` of its inner BSIM4 instance, with the reference ring, both banks and the periphery unchanged (``--dut-pfet-shift-mv`` of the count bench). At typical and DUT code 0111, the code that the count bench takes there, the rings-alone offset fell from 1.061% to 0.748% with a 3 mV shift and to 0.009% with 10 mV, about 0.104 points per mV. The first valid count of the whole-circuit run was 95 before the shift against a beat ratio of 94.24, and 134 after 3 mV against 133.72, so the count rose by 39 where the rings-alone runs predict 39.5. With 10 mV the counter reads 255, saturated as its rules require, because a 10 mV shift takes a part trimmed to 1% below the 0.39% offset at which the count saturates. The counter therefore resolves about 6 mV of pfet shift from a 1% trim. These are the ``count_code7``, ``ageing_code7_3mv`` and ``ageing_code7_10mv`` runs.
