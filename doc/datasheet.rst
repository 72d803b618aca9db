Kinbeat datasheet
=================

Kinbeat measures the frequency of a DUT ring oscillator against an identical reference ring. Both rings are 11-stage static CMOS rings on 1.8 V devices, a NAND2 release stage driving a heavy node followed by ten inverters. A 4-bit bank of switched 2 um MIM units on the DUT ring's heavy node sets the DUT about 1% faster than the reference, whose own bank is tied at code 1100. A transmission-gate master-slave flip-flop samples the buffered DUT ring on every rising edge of the buffered reference, so its output ``q`` is a square wave at the beat frequency. The beat counter counts reference periods per beat period. At a 1% offset a beat lasts 100 reference periods, and one count is 0.01 percentage points of offset. Ageing slows the DUT ring and raises the count, while supply and temperature move both rings alike.

Operation
---------

Each ring sits on its own rail (``vdut``, ``vref``), fed from ``avdd`` by a header of hvt PMOS switches, 2000 um a rail, with a 114 pF decap and an NMOS discharge switch that holds the rail at ``avss`` whenever the header is off. A rail join of 4000 um of hvt PMOS ties the two rails together in measure mode, so both rings run from one supply with 225 pF of decap, and opens in stress and power-down. The sampler, the clock buffer and the reference tap buffer are on ``vref``.

.. list-table::
   :header-rows: 1

   * - ``en``
     - ``stress``
     - Mode
     - DUT ring
     - Reference ring, sampler, clock buffer
     - Rail join
     - Counter
   * - 0
     - any
     - power-down
     - off, rail discharged
     - off, rail discharged
     - open
     - cleared, ``count`` reads 0
   * - 1
     - 0
     - measure
     - running
     - running
     - closed
     - counting
   * - 1
     - 1
     - stress
     - running
     - off, rail discharged
     - open
     - held, ``valid`` low, ``count`` kept

When ``en`` rises, ``vdut`` is charged first through a 200 um precharge switch of its header. A detector that compares the rail with ``avdd`` trips once the rail is within 30 to 75 mV of ``avdd``, closes the header's 1800 um main switch and, after a settling delay, releases the DUT ring, 13 to 43 ns after its rail has reached 95% of ``avdd``. In measure mode ``vref`` is then charged in the same way, and the reference ring is released together with the closing of the rail join. The rails charge one after the other, so the wake peak of ``avdd`` is the precharge switch's current into one discharged decap. ``q`` and ``ref_clk`` are held low by the output clamps until the reference ring is released.

When ``stress`` rises, the reference header opens, the join opens and the reference ring stops within a few ns, and the discharge switch takes ``vref`` to ``avss``. The DUT ring keeps running at its own frequency, so its devices see the switching stress of logic in use, while the reference ring, the sampler and the clock buffer see no bias. Both tap buffers are held low while the reference is stopped, so no DUT signal drives the unpowered ``vref``. When ``stress`` falls, ``vref`` is charged, the join closes and the reference ring starts at an arbitrary phase of the running DUT ring.

The counter resynchronises ``q`` on ``ref_clk`` and takes a rising edge of ``q`` only when the previous edge of ``q``, either way, lies 16 or more periods before it. Bubbles near both transitions, where the two ring edges lie within the sampler's window, are therefore never taken. A count is the number of ``ref_clk`` periods between two taken edges. The interval from the release of the counter to the first taken edge is discarded, so the first valid count ends at the second taken edge after the release, both after power-down and after stress. ``count`` is updated three ``ref_clk`` periods after the taken edge that ends it, and ``valid`` is high for that one period.

If 255 periods pass without a taken edge, 255 is reported, again every 255 periods while no edge comes. The next taken edge after a 255 report only starts a new count, so a long beat never yields a short count.

``en`` low clears the counter. ``stress`` high holds its release synchroniser, hold-off, period count and first-beat flag in reset and ``valid`` low, while ``count`` keeps the last valid count. Both are asynchronous and released through two flip-flops on ``ref_clk``. ``ref_clk`` rises about half a reference period after the sampler's clock, so ``q`` is stable when the counter samples it.

Use by a host
-------------

The host keeps the macro in stress mode, with ``en`` and ``stress`` high, for as long as it wants the DUT ring to age. To measure, it drops ``stress``, waits for the first ``valid`` pulse and takes one or more counts, then raises ``stress`` again. The count stays on ``count`` through the stress, so it can be read at any time. The measure windows should be short against the stress time, a few microseconds now and then, because the reference ring ages while it runs. ``en`` low powers the macro down and clears ``count``.

The first ``valid`` pulse comes once the rails have charged and the reference ring has run for up to two beats and 21 periods (Timing of count and valid). At the trimmed offset with ``tload`` low it came within the specified 2.5 us at every corner, at most 1.60 us after power-down and 1.28 us after stress (ss_hot, in the run of the characteristics). A count that has risen with ageing, or the count with ``tload`` high in the trim procedure and self-test, lengthens the beat and therefore the wait, up to 531 periods (3.8 us at the slowest corner's 7.2 ns period) besides the charge of the rails. A host that gives up sooner loses the counts of the parts that have aged most.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - avdd, avss
     - supply
     - 1.6 to 1.95 V, the analog core
   * - dvdd, dvss
     - supply
     - 1.6 to 1.95 V, the counter
   * - en
     - input
     - 1 runs, 0 is power-down, asynchronous
   * - stress
     - input
     - 1 runs the DUT ring alone with the reference switched off, 0 measures, asynchronous, acts only while ``en`` is high
   * - trim[3:0]
     - input
     - DUT trim code, static while ``en`` is high
   * - tload
     - input
     - 1 switches the known load onto the DUT ring, 0 in use
   * - count[7:0]
     - output
     - last valid count, held until the next one and through stress, 0 after power-down
   * - valid
     - output
     - one ``ref_clk`` period high when ``count`` is updated
   * - ref_clk
     - output
     - buffered reference ring, for a host that captures ``count``, low outside measure mode, driven from ``avdd`` and sized for 30 fF in all, the counter's clock input included

The output clamps drive ``q`` into the counter and ``ref_clk`` into the counter and the host, and the clamp of ``q`` is sized for the same load as that of ``ref_clk``. The benches load ``ref_clk`` with 20 fF and ``q`` with 10 fF for the counter's inputs and their wiring. Each femtofarad on ``ref_clk`` adds ``avdd`` times the reference frequency to the analog supply current, about 0.37 uA at typical, so about 100 fF more would spend the margin of the active current at typical. A host that loads ``ref_clk`` with more than the remaining 10 fF should buffer it on its own supply.

Timing of count and valid
-------------------------

``count`` and ``valid`` are registers of the counter, clocked by the rising edge of ``ref_clk``, and change together shortly after it.

.. list-table::
   :header-rows: 1

   * - Event
     - Timing
   * - taken rising edge of ``q`` to the ``ref_clk`` edge that raises ``valid``
     - 3 ``ref_clk`` periods
   * - ``valid`` high
     - exactly 1 ``ref_clk`` period
   * - ``count`` after ``valid`` falls
     - held until the next ``valid``, through stress
   * - ``count`` and ``valid`` when ``en`` falls
     - cleared at once, asynchronously
   * - ``valid`` when ``stress`` rises
     - low at once, asynchronously
   * - first ``valid`` after the reference ring's release (power-down or stress)
     - at most two beats and 21 periods for a clean ``q`` (2 periods of release synchroniser, the 16-period hold-off and 3 periods to ``valid``), never more than 531 periods
   * - ``ref_clk`` period
     - 3.5 to 7.2 ns over the corners (reference ring at 138.9 to 287.4 MHz)

A host in the ``ref_clk`` domain takes ``count`` at the rising edge of ``ref_clk`` at which it sees ``valid`` high. A host on another clock synchronises ``valid`` and reads ``count`` after it, because two reports are at least 32 ``ref_clk`` periods apart (the shortest beat that the hold-off passes).

Reading the count
-----------------

The offset is x = f_dut / f_ref - 1 and the count is N = 1 / abs(x), in reference periods. A count of N means an offset of 100 / N percent.

.. list-table::
   :header-rows: 1

   * - Offset
     - Count
     - Shift per count
   * - 0.39% or less
     - 255 (saturated)
     - 0.0015 points
   * - 1.0%
     - 100
     - 0.010 points
   * - 3.1%
     - 32 (least count that the hold-off passes)
     - 0.1 points

The sampler gives the same square wave for either sign of the offset. A DUT that ages by more than its trimmed offset reads as a smaller positive offset, so the unambiguous range of drift is from the trimmed offset down to 0.39%, where the count saturates.

Trim procedure
--------------

The host sets each code in turn with ``tload`` low and then high, and accepts a code only if setting ``tload`` raises its count, which is true only where the DUT ring is faster than the reference. Of the accepted codes it takes the one whose count is nearest 100. Choosing the count nearest 100 alone can select a code that places the DUT 1% slower than the reference, where drift would read as improvement.

Self-test
---------

``tload`` switches a gate load of an nfet and a pfet (1.4 um by 1 um each) onto the DUT ring's heavy node, which lowers its offset by 0.2 to 0.3 points at every corner. Two valid counts are averaged with ``tload`` low and two with ``tload`` high, and the difference of the two offsets is compared with the free-running shift.

Model
-----

``model/kinbeat.py`` predicts the count from rings-alone periods. The offset is x = f_dut / f_ref - 1 and a beat lasts 1 / abs(x) reference periods. The model samples the DUT ring's phase at every reference edge to form ``q`` and applies the counter's rules to it: a rising edge is taken 16 or more periods after the previous edge of ``q``, a count is the number of periods between two taken edges, it is reported three periods after the edge that ends it, the first interval after a release is discarded, and 255 is reported after 255 periods with no taken edge. The sign of x is carried apart, because the count has none.

Jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. ``.noise`` of one light stage and of the release stage, each biased at its switching point, gives the noise voltage on the stage's node from the beat frequency up to 10 GHz, flicker noise included. Divided by the stage's slew at its switching point, it gives each crossing's timing error, and ten light crossings and one heavy crossing twice a period give the ring's period jitter. The pair of rings accumulates it over a beat, which spreads a beat edge by x^-1.5 times the jitter per period. The beat bench injects seeded current sources sized from the same estimate into every stage of both rings, and refuses a density that is missing or more than 3 times off 4kT gm of the stage.

The ``model`` bench takes the model's parameters from block runs at the corner. At typical it predicts the first valid count at the code nearest 1% and compares it with one whole-circuit run of the macro and the counter's RTL. At ss_cold and ss_hot it runs every code and the known load, and applies the count-only trim procedure to 30 mismatch parts whose offsets are spread by 0.37% sigma (the larger of two trim-search runs on the extracted core).

A telegraph trap is a two-state Markov process with exponential capture and emission times that slows the DUT ring by a fixed fraction while the trap is occupied (``model/telegraph.py``).

Telegraph-trap estimator
------------------------

``model/rtn.py`` recovers one trap from a trace of counts sampled every 20 us, given as a file of ``time_us,count`` lines. It splits the counts into two levels with a minimum-error threshold, separates the trace into the two states with hysteresis at the thirds between the levels, and takes each time constant as the mean dwell time, corrected for the 20 us sampling. The amplitude is the relative DUT frequency shift between the two levels, from the mean count of each, and the captured level is the higher count, because a trap that slows the DUT ring lowers its offset.

A trace is refused, with the rule that it breaks, when the file is missing or empty, a line is not a time and a count, the time column is not uniform at 20 us (a trace reversed in time or resampled), the trace is much shorter than asked, a count is not an integer from 17 to 255, the levels lie closer than 4 times their spread (a constant trace), a time constant is under 10 samples (a shuffled trace), or the dwell times are not exponential.

Characteristics
---------------

The figures are from one run of ``.ci/run`` on a clean clone of commit 6eb6adc, which gave the same figures as an earlier run on commit 813f054. The analog figures are from the extracted layout of the matched core, with the enable, headers, rail join, clock buffer and output clamps as schematics with junction areas and estimated wire loads, and with the counter's RTL co-simulated. The counter's slack is from its routed netlist. A free-running offset is taken from each ring running alone on the rail that both rings draw in measure mode.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical (tt, 1.8 V, 27 C)
     - Range over the five corners
     - Limit
   * - Ring frequency, DUT at code 1000
     - 207.3 MHz
     - 140.1 to 289.6 MHz
     - 100 to 400 MHz
   * - Trim step between adjacent codes
     - 0.19 to 0.25%
     - 0.17 to 0.27%
     - at most 0.3%
   * - Code nearest 1% (no mismatch)
     - 0111, 1.05%
     - 0110 to 1000
     - 
   * - Offset after trim, 30 mismatch samples at ss_cold and ss_hot
     - 
     - 0.884 to 1.113%
     - 0.8 to 1.2%
   * - Sigma of the offset at code 1000, 30 mismatch samples
     - 
     - 0.227% (ss_hot) to 0.340% (ss_cold)
     - at most 0.35%
   * - Known-load shift
     - 0.261 points
     - 0.231 to 0.273 points
     - 0.2 to 0.3 points
   * - Known-load measured less free-running shift
     - 0.0007 points
     - at most 0.0059 points
     - at most 0.03 points
   * - First valid count less free-running beat ratio, one run a corner
     - 0.50 counts
     - 0.02 to 0.57 counts
     - at most 2 counts
   * - Count time at the code nearest 1%
     - 0.48 us
     - 0.37 to 0.84 us
     - at most 1 us (slow corners)
   * - Power-down release to first valid count, code nearest 1%, ``tload`` low
     - 0.89 us
     - 0.69 to 1.60 us
     - at most 2.5 us
   * - Stress falling to first valid count, code nearest 1%, ``tload`` low
     - 0.78 us
     - 0.67 to 1.28 us
     - at most 2.5 us
   * - First valid count after stress less free-running beat ratio, one run a corner
     - 0.50 counts
     - 0.02 to 0.57 counts
     - at most 2 counts
   * - Count from the coupled run's mean tap periods less the count from the free-running offset
     - 0.06 counts
     - 0.02 to 0.12 counts
     - at most 0.5 counts
   * - Counter setup and hold slack at 2.5 ns, ss_100C_1v60 and ff_n40C_1v95, 5% derate
     - 
     - 0.383 ns (setup, slow), 0.185 ns (hold, fast), routed
     - at least 0 ns
   * - Reference rail, last half of 1 us of stress
     - 0.032 mV
     - at most 0.12 mV
     - at most 50 mV
   * - Peak avdd current at wake
     - 20.7 mA
     - 10.9 to 20.7 mA
     - at most 40 mA
   * - Release after the rail reached 95% of avdd
     - 20.6 ns
     - 13.2 to 39.6 ns
     - at least 5 ns
   * - Mean vdut less vref in measure mode
     - 0.017 mV
     - 0.014 to 0.024 mV
     - at most 0.03 mV
   * - Analog supply current, measure mode, 20 fF on ``ref_clk`` and 10 fF on ``q``
     - 0.760 mA
     - 0.46 to 1.15 mA
     - at most 0.8 mA at typical
   * - Analog supply current, stress mode
     - 0.373 mA
     - 0.23 to 0.56 mA
     - 
   * - Analog supply current, power-down
     - 1.4 nA
     - at most 314 nA (ff, 1.95 V, 125 C)
     - at most 500 nA
   * - Offset moved by a 100 mV supply step
     - 0.022 points
     - 0 to 0.037 points
     - 0.02 points (stretch, not met)

A count is a whole number of reference periods between two taken edges, so a single count reads the beat ratio rounded down or up by the phase of the beat against the reference edges. By that phase alone it can lie up to one count from the ratio of the running rings, and the pulling row gives how far that ratio lies from the free-running one. The two count rows give one run a corner, each at the phase that its wake happened to give.

Four consecutive counts at typical with ring jitter injected read 96, 95, 96 and 95 against a free-running beat ratio of 95.72, a worst error of 0.72 counts against the limit of 2. The injected densities are 1.49 (light stage) and 1.45 (release stage) times 4kT gm of the stage.

The model figures of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Model count at the code nearest 1%, against the whole circuit (tt)
     - 96 against 95, 1 count apart
     - at most 2 counts
   * - Period jitter of one ring, estimated from ``.noise``
     - 258 fs (tt), 256 fs (ss_cold), 523 fs (ss_hot)
     - 
   * - Spread of a beat edge from the pair's jitter
     - 0.07 periods (tt), 0.05 (ss_cold), 0.12 (ss_hot)
     - 
   * - Count-only trim, 30 mismatch parts at ss_cold and ss_hot
     - all 30 between 0.896 and 1.123%, none with a DUT slower than the reference
     - every part between 0.8 and 1.2%
   * - Telegraph trap of 0.05% (capture 2.5 ms, emission 405 ms), 60 s of counts every 20 us
     - amplitude within 0.006%, capture time within 21.4%, emission time within 9.1%, at every corner
     - 10%, 25% and 25%
   * - Garbled traces (shuffled, reversed, 200 us sampling, 1 s long, a NaN, constant, missing, empty)
     - every one refused
     - every one refused

The counter's self-checking testbench compared 349 reports from 21 directed cases and 17 model streams (offsets from 0.39 to 6% of either sign, with and without jitter) with no failure, and the reset test found no unknown output bit in 10809 checks after a release from unknown power-up state.

The plots are made by ``doc/plots.py`` from the same run. The first shows the free-running offset of every DUT code at the five corners, the second the wake at typical with its first valid count, 1 us of stress and the first valid count after it, and the third the rtn bench's trace at typical around a free dwell of the trap, with the two levels that the estimator found.

.. image:: trim_offset.png

.. image:: wake_count.png

.. image:: telegraph_trace.png

Layout
------

The matched core (both rings, both trim banks in one common-centroid array of MIM units, both known loads, both tap buffers and the sampler) measures 79.85 um by 82.05 um (6552 um2). It passes the kit's DRC decks and matches its schematic in LVS. Magic's capacitance-only extraction writes each finger and MIM unit apart, and the simulated netlist merges the parallel ones into single instances with ``m`` and keeps every wiring capacitor. Each bank unit switches about 12.7 fF with its wiring, against 9.25 fF of MIM.

.. image:: core_layout.png

Limitations
-----------

The count does not carry the sign of the offset, so a DUT that ages past the reference reads as a smaller positive offset. The reference ring ages during the measure windows, so they must stay short against the stress time. The headers' leakage dominates the power-down current at the hot fast corner, and a 100 mV supply step moves the offset by up to 0.037 points at ss_cold, over the 0.02-point stretch goal.

Only the matched core is drawn. The enable, headers, rail join, clock buffer and output clamps are simulated as schematics with estimated wire loads, and the core's own sign-off holds its ring rows open for that reason, although the rings meet them on the extraction.

The jitter and the injected ring noise are estimates from ``.noise`` of single stages at their switching points. The release stage of that estimate carries only its own gate and drain capacitance, not the bank and load on its node. The model's mismatch parts move every code's offset by the same amount, and the rtn bench's trace starts from a 1% offset with no ring jitter at every corner, where the corner sets only the seed. A reversed trace is refused only because its time column runs backwards, since a telegraph trace read backwards is as likely as the trace itself. Sixty seconds hold only about 150 capture and emission cycles of the specified trap, so each recovered time constant carries a statistical spread: over the model's traces of seeds 0 to 239 (the ``rtn_spread`` run of ``records/kinbeat_records.toml`` at tt, ``make records``, on commit f39f367; model) the capture and emission times came out 1.1% and -0.3% off on average with a sigma of 8.4% and 8.5%, and 2 and 1 of the 240 traces missed the 25% bound, while the amplitude stayed within 0.014%. The rtn bench's 21.4% at ss_cold is one such trace.
