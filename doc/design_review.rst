Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each finding below is a case that failed on the plan as first written, with the fix that the design now carries and the bench or test that covers it. A later reading of the plan added cases R12 to R15, and a reading of the stress-mode plan, with short simulations of a ring behind a resistor and of the header, added R16 to R20. Runs of the landed stress mode, the count bench at every corner and its crossings and the counter through the kit's stock flow, added R21 and R22. A reading of the datasheet against the counter's RTL added R23. Status says whether the covering test exists in the project now or is still to come.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 2 um MIM unit simulates as 9.25 fF at cap typical and 11.24 fF at cap high, so an LSB step of 0.29% at typical becomes 0.35% at slow, and a MIM known load can't fit the 0.2 to 0.3 point window at every corner.
     - high
     - Ring drive set for a step of about 0.21% at typical. Binary weights are arrays of one switched unit, each with its own switch drivers. The known load is a switched gate pair on the heavy node, which follows the FET corner.
     - ``trim`` bench (step_max_pct, step_min_pct, step_carry_pct) and ``load`` bench (shift_pct) at all five corners. Exists.
   * - R2
     - The rings start in phase, so discarding the first complete beat puts the first valid count three beats after release, beyond 2.5 us at the slow corner.
     - high
     - The interval from reset release to the first taken edge is the discarded beat. The count between the first and second taken edges is reported.
     - ``count`` bench valid_us at every corner. Directed counter test with ``q`` high and low at release. Exists.
   * - R3
     - The code nearest 1% can sit half a step low (117 counts), so a slow ring at the slow corner misses the count time.
     - medium
     - Ring centre near 240 MHz at typical, ring floor checked at slow, header drop of about 8 mV at slow.
     - ``ring`` bench at all five corners, ``count`` bench time_us at ss_cold and ss_hot, with the chosen code's free-running offset printed. Exists.
   * - R4
     - adc_bridge gives UNKNOWN between its default thresholds, and Icarus takes 0 to x to 1 as two rising edges, so every count doubles.
     - high
     - Bridges switch at half of ``dvdd`` with in_low equal to in_high, every bridge and the d_cosim instance have 10 ps delays, dac out_high is ``dvdd``.
     - Bridge test of the counter at 1.6 and 1.95 V reading exactly 100. The ``count`` bench prints the analog ``ref_clk`` edges between the two ``q`` edges beside the count. Exists.
   * - R5
     - Offsets averaged over 20 periods in the coupled run carry injection pulling at first order.
     - medium
     - Free-running offsets come from runs with one ring alone through the separate ``en_dut`` and ``en_ref`` core ports. The coupled count stays the measured quantity.
     - ``count``, ``load`` and ``trim`` benches with one ring at a time. ``load`` prints the spread of 20-period offsets over one beat (pulling_spread_pct). Exists.
   * - R6
     - At 87 and 117 counts the quantisation of two single counts reaches 0.020 points, leaving little of the 0.03 point load accuracy.
     - medium
     - Two valid counts are averaged at each setting of ``tload``, from the nearest code at or below 1%.
     - Known-answer tests of the load measurement at 1.143/0.857% and 1.0/0.75%, ``load`` bench at all five corners. Exists.
   * - R7
     - A zero offset gives no beat edge and so no count, and a negative offset reads as a positive one.
     - high
     - With no taken edge for 255 periods the count saturates at 255 and is reported, again every 255 periods. The datasheet states the unambiguous range.
     - Directed counter tests with constant ``q``. Count bench at DUT codes 1100 and 1110 at typical is a recorded run outside CI. The ``logic`` bench drives the counter with model streams from +-0.39% to +-6%, saturation included. Exists.
   * - R8
     - A slave latch on the master's phase moves no row, and a hold-off of 15 changes no count unless an edge falls exactly 16 periods after the last one.
     - high
     - The sampler fault takes its clock from the DUT tap. The counter tests place rising edges 15, 16 and 17 periods after the previous edge and run a 16-period beat.
     - Directed counter tests exist. The sampler-clock fault (``fails = "spec:model_agreement"``) and the hold-off fault (``fails = "spec:logic_failures"``) run in every sign-off. Exists.
   * - R9
     - After running, ``vring`` stays charged, so a short power-down transient reads up to the whole header leakage low, and a quick wake starts on a charged rail.
     - medium
     - Power-down current is taken from ``vring`` charged and discharged and the larger is reported. The clamps release on ``en_ring``. The counter's reset is asserted by ``en`` low and released on ``ref_clk``.
     - ``idd`` bench powerdown_charged_na and powerdown_discharged_na at every corner. Exists. A wake after 1 us of power-down at ss_cold and ff_hot is a recorded run outside CI.
   * - R10
     - A shuffled trace is still two-level and rich in transitions, and the estimator returns wrong time constants instead of refusing it.
     - medium
     - The estimator refuses missing, empty, non-uniform, short, out-of-range, poorly separated and non-exponential traces.
     - ``rtn`` bench at every corner (garbled_rejected) and a short test for each refusal rule. Exists. A shuffled trace is refused by the rule on the shortest time constant, because its dwells stay exponential but last about one sample.
   * - R11
     - A whole-core ring period costs about 0.25 s of CPU, so three CPU minutes per corner is about three times low.
     - low
     - Whole-circuit benches are budgeted at 10 CPU minutes per corner.
     - CI prints the elapsed time of every bench run and of the whole run.
   * - R12
     - Both rings share ``vring`` and one enable, so they age alike and a drift common to both leaves the count near 100.
     - high
     - A ``stress`` pin runs the DUT ring alone on its own rail while the reference rail is switched off and discharged, and the counter holds its measurement state with ``count`` kept.
     - ``count`` bench at every corner: stress_rail_mv, stress_valid_us and stress_error_counts, each a row of the project's own. Exists. The ageing run that shifts the DUT pfets alone is recorded in the design notes (Runs outside CI, Ageing of the DUT ring alone) and is the ``records`` make target's ``ageing_code7_3mv`` and ``ageing_code7_10mv`` runs.
   * - R13
     - A bubble at the falling transition of ``q`` (1 1 0 1 0 0) holds a rising edge that a hold-off started only at taken edges would take, halving the count.
     - high
     - The hold-off restarts at every edge of ``q``, and a rising edge is taken only 16 or more periods after the previous edge. The smallest reportable beat is about 32 periods.
     - Directed counter tests with bubbles at both transitions. Exists.
   * - R14
     - Choosing the code whose count is nearest 100 can select a DUT that is 1% slower than the reference, so drift then reads as improvement.
     - medium
     - The trim procedure accepts a code only if setting ``tload`` raises its count, then takes the accepted code nearest 100. It is stated in the datasheet.
     - ``model`` bench at ss_cold and ss_hot: the count-only trim on 30 mismatch parts of the model (trim_procedure figures). Exists.
   * - R15
     - After a saturated report, a counter that restarts on the report takes the next edge 31 periods later as a full count of a 286-period beat.
     - high
     - After a 255 report the next taken edge only starts a new count and reports nothing, and 255 repeats every 255 periods with no edge.
     - Directed counter tests with a 286-period beat from wake-up and in steady state. Exists.
   * - R16
     - With a header a ring, the rings' unequal currents put about 0.54 mV between the rails at ss_cold, 0.12 points of offset, and the known load alone shifts the offset by a further 0.025 points.
     - high
     - A rail join of under 3 Ohm at ss_cold ties ``vdut`` to ``vref`` in measure mode and opens in stress and power-down. Rings-alone runs use the same headers and join.
     - ``idd`` bench rail_difference_mv at every corner, a row of the project's own at most 0.03 mV. Exists.
   * - R17
     - A counter reset by ``stress`` clears ``count``, so a host that reads after its measure window reads 0.
     - medium
     - ``stress`` holds the measurement state in reset and ``valid`` low, and only ``en`` low clears ``count``.
     - Directed counter tests with ``stress`` raised mid-count, after a valid count and dropped again, and the bridge test with ``stress`` through the wrapper. Exist.
   * - R18
     - The first cut released the rings 7 ns after ``en`` with the rail at 0.69 V of 1.95 V at ff_cold.
     - medium
     - Each ring is released from a rail detector and a settling delay, at least 5 ns after its rail has reached 95% of ``avdd``.
     - ``idd`` bench release_rail_pct (a row of the project's own, at least 95%) and release_after_95_ns at every corner. Exists.
   * - R19
     - Rails discharged at every power-down draw the headers' saturation current at wake, 37 mA for two 125 um headers at ff_cold.
     - low
     - The rails charge one after the other (``vdut`` first), each through a narrow precharge switch, and the wide main switch of each header closes only once its rail is up.
     - ``idd`` bench wake_peak_ma at every corner, a row of the project's own at most 40 mA. Exists.
   * - R20
     - The first cut's benches with a separate stress bench, the faults and the new benches add up to about 8 CPU-hours, beyond a 2-core machine's CI limit.
     - medium
     - The stress sequence runs inside the count bench, the load bench takes both settings in one run, whole-circuit runs stop once their last count is in, rings-alone runs stop at their last edge, each bit's switch drivers are one sized driver, and the search runs no code twice. The whole-circuit runs keep the rings-alone ``trtol`` of 7, the beat bench holds its noise for 50 ps, and the macro simulates 245 transistor instances instead of 370 (the enable block in 52 devices, each trim bit as one unit device with a multiplier).
     - CI prints each bench's ngspice run time and the total CPU and wall time of the run. The clean-clone run of commit 7cd3ba3 took 2.22 CPU-hours and 19 minutes on 8 cores.
   * - R21
     - The coupled count read high against the free-running beat ratio at every corner run, 110 and 111 after stress against 109.20 at ss_cold, which left 0.2 counts of the 2-count limit once quantisation is added.
     - high
     - Cut runs placed most of it in the benches, not in the circuit. A ring running alone drew only its own current through the joined headers, so its rail stood higher than in measure mode. The rings-alone runs at the chosen code are now repeated with ``avdd`` lowered by the drop that the other ring makes on that ring's rail. The coupling that remains goes through the joined rail and is 0.13 counts at ss_cold. The count bench's runs take a time step of a 300th of the reference period where that is under 20 ps, because at 20 ps the rings-alone and coupled runs carried period errors up to half a count apart at ff_cold.
     - ``count`` bench pulling_counts at every corner, a row of the project's own at most 0.5 counts, with error_counts and stress_error_counts beside it. The cut runs are the ``records`` make target's ``pulling_cut`` runs, listed in the design notes. Exists.
   * - R22
     - The counter through the kit's stock flow on sky130hd at 2.5 ns and ss_100C_1v60 with a 5% derate missed setup by 0.13 ns on a path of three gates after a flip-flop.
     - medium
     - Every compare, carry and load select of the counter is registered a cycle ahead, so at most two cells lie between flip-flops, with the behaviour at its pins unchanged.
     - ``flow`` bench (setup and hold slack at the slow and fast corners, route violations, period and derate), the 25 directed cases and the bridge test. Exists.
   * - R23
     - The datasheet gave a 2.5 us wait that a raised count exceeds, one run's phase as accuracy, and no ``ref_clk`` load.
     - low
     - Wait rule, phase and 30 fF stated.
     - ``idd`` and ``count`` benches. Wait bound from the RTL alone.

Layout
------

The matched core is drawn by ``layout/core.tcl`` from the kit's device generators, with one script a block. The matching rules that the plan sets, and how the drawn core follows them:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Rule
     - Drawn
   * - Both rings side by side in the same orientation, each on its own rail strap
     - ``xdut`` and ``xref`` are one ring cell placed twice, 20.5 um apart, with ``vdut`` and ``vref`` on separate straps and wells.
   * - The sampler on the rings' axis with equal tap routes
     - The tap buffers are mirrored about the axis and their runs to the sampler are mirror images. The ring taps reach their buffers within 0.01 fF of each other, since the DUT run doubles back to match the longer reference run.
   * - Both banks' units in one common-centroid array of 2 um MIM units ringed by dummies
     - 30 units in two rows of 15 columns, the banks alternating column by column, with bits 3 and 2 of each bank symmetric about both centre lines and bits 1 and 0 about the vertical one. 38 dummy units on ``avss`` ring the array. Each unit's switch pair and discharge device sit in the same arrangement below (DUT) or above (reference) the array.
   * - The known loads mirrored
     - The reference load is the DUT load turned by 180 degrees about the axis, each on its own ring's heavy node run.
   * - One substrate net
     - ``avss`` frames the core and ties every block's substrate taps.

The layout fault ``tests/faults/layout_via.patch`` leaves out the vias between the metal4 lane of one DUT column and its switch join, which cuts two bit 3 MIM top plates off their switch. ``signoff/core.toml`` runs it with ``fails = "lvs"`` in every sign-off run of the core.

The trim-weight fault ``tests/faults/trim_weight.patch`` maps the second bit 1 column of the bank array to bit 0 in the layout script and in the trim bank's schematic alike, so LVS still matches and bit 1 weighs one unit while bit 0 weighs two. ``signoff/kinbeat.toml`` rebuilds the extraction for it (``make extract``) and expects ``spec:trim_step`` to fail. The sampler-clock fault likewise changes the core's schematic and its drawn wiring together.
