# Kinbeat

Kinbeat is a beat-frequency degradation monitor for SKY130, built as a hard macro for an automotive controller. It reports in-field drift of its transistors without a tester. A DUT ring oscillator runs about 1% faster than an identical reference ring, a transmission-gate flip-flop samples the DUT ring on the reference ring's edges, and a counter clocked by the reference ring counts reference periods per beat period. One count is 0.01 percentage points of frequency offset at a 1% offset, and ageing of the DUT ring raises the count.

```
 en, stress ─► enable ─┬─► header_dut (precharge, main) ─► vdut ─┬─ rail join (closed in measure) ─┬─ vref ◄─ header_ref ◄─┐
                       ├─► join_b ───────────────────────────────┘                                 │                        │
                       ├─► en_ring_dut, en_ring_ref (released once each rail is up) ───────────────┼────────────────────────┘
 trim[3:0] ─────┐      │        ┌──────────────────┐                      ┌──────────────────┐      │
 tload ───────┐ └──────┼───────►│ DUT ring, n0:    │ on vdut              │ REF ring, n0:    │ on vref
              └────────┼───────►│ trim bank, load  │                      │ bank at 1100,    │
                       │        └────────┬─────────┘                      │ load held off    │
                       └──► tap buffers, enabled with the reference       └────────┬─────────┘
                                         │ d                                       │
                                         └──► TG master-slave DFF (on vref) ◄── ck ┤
                                                      │ q                          └─► clock buffer ─► clamp ─► ref_clk
                                                    clamp
                                                      ▼
      beat counter (SystemVerilog, clocked by ref_clk; en low clears it, stress high holds it) ─► count[7:0], valid
```

Between measurements the host keeps the macro in stress mode. The DUT ring then runs alone on its own rail while the reference rail is switched off and discharged, so only the DUT ring ages. In measure mode a rail join ties the two rails together and both rings run from the same supply.

| en | stress | mode | DUT ring | reference ring, sampler, clock buffer | rail join | counter |
|---|---|---|---|---|---|---|
| 0 | any | power-down | off, rail discharged | off, rail discharged | open | cleared |
| 1 | 0 | measure | running | running | closed | counting |
| 1 | 1 | stress | running | off, rail discharged | open | held, `valid` low, `count` kept |

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 2e16227, at the five corners of the specification, with 30 fixed-seed mismatch samples at ss_cold and ss_hot. Every analog figure is from the schematic with junction areas and estimated wire loads, with the counter's own RTL co-simulated through d_cosim. The matched core is drawn and passes DRC and LVS in its own configuration, but on its extraction the largest trim step misses the 0.3% limit at the slow corners, so the macro's benches still simulate the schematic core and the rows that the specification binds on extracted transistors are met on the schematic, extraction pending. The counter's slack is from its routed netlist through the kit's stock OpenROAD flow. A free-running offset is taken from each ring running alone on the rail that both rings draw in measure mode.

| row | limit | worst | at | status |
|---|---|---|---|---|
| DUT ring frequency | 100 to 400 MHz | 162.4 to 335.7 MHz | ss_hot, ff_cold | met on the schematic, extraction pending |
| reference ring frequency | 100 to 400 MHz | 160.9 to 333.2 MHz | ss_hot, ff_cold | met on the schematic, extraction pending |
| largest trim step | at most 0.3% | 0.275% | ss_cold | met |
| offset after trim, 30 mismatch samples | 0.8 to 1.2% | 0.875 to 1.102% | ss_cold | met |
| known-load shift | 0.2 to 0.3 points | 0.234 to 0.273 | ss_cold, ff_hot | met on the schematic, extraction pending |
| known-load accuracy | at most 0.03 points | 0.0042 | ss_hot | met on the schematic, extraction pending |
| count time at 1% | at most 1 us | 0.705 us | ss_hot | met on the schematic, extraction pending |
| first valid count less the free-running beat ratio | at most 2 counts | 0.65 (94 against 94.65) | tt | met |
| four counts at typical with injected jitter | at most 2 counts | 0.59 (counts 94, 94, 94, 94 against 94.59) | tt | met |
| power-down release to first valid count | at most 2.5 us | 1.17 us | ss_hot | met |
| power-down current | at most 500 nA | 314 nA | ff_hot | met |
| active current at typical | at most 0.8 mA | 0.724 mA | tt | met |
| offset moved by a 100 mV supply step (stretch) | at most 0.02 points | 0.025 | ss_cold | not met, gates nothing |
| counter setup slack, ss_100C_1v60 and ff_n40C_1v95, 2.5 ns, 5% derate | at least 0 ns | 0.383 ns | slow | met on the routed counter |
| counter hold slack, same corners | at least 0 ns | 0.185 ns | fast | met on the routed counter |
| route violations of the counter | none | 0 | | met |
| model agreement, telegraph-trap recovery, logic bench, reset test | | | | not built, in `signoff/pending` |

Rows of the project's own, at every corner:

| row | limit | worst | at |
|---|---|---|---|
| sigma of the free-running offset at code 1000, 30 samples | at most 0.35% | 0.295% | ss_cold |
| reference rail over the last half of 1 us of stress | at most 50 mV | 0.12 mV | ff_hot |
| stress falling to the first valid count | at most 2.5 us | 1.36 us | ss_hot |
| first valid count after stress less the beat ratio | at most 2 counts | 0.68 (109 against 109.68) | ss_hot |
| pulling: count from the coupled run's mean tap periods less the count from the free-running offset | at most 0.5 counts | 0.16 | ss_cold |
| peak avdd current at wake | at most 40 mA | 20.8 mA | tt |
| lower rail at its ring's release | at least 95% of avdd | 99.98% | ff_hot |
| mean vdut less vref in measure mode | at most 0.03 mV | 0.022 mV | ff_cold |

In the core's own configuration (`signoff/core.toml`, same run) the drawn core passes DRC and LVS, the layout fault is caught, and the extracted rings run at 141.9 to 293.0 MHz (DUT) and 140.5 to 290.4 MHz (reference) over the five corners. Those two rows stay open in `signoff/pending`, because the enable, headers and join that feed the core in its bench stay schematic.

The jitter of the beat bench is an estimate: ngspice devices are silent in transient, so seeded current sources sized from a `.noise` run of single ring stages stand in for it.

## Getting started

The machine needs ngspice with XSPICE d_cosim, Icarus Verilog, Yosys, the kit's OpenROAD flow scripts (`$FLOW_HOME`) with OpenSTA, Python 3 and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. These two commands do all the set-up:

```
make count    # at typical, the whole circuit wakes, counts, runs 1 us of stress and counts again
make test     # installs the test packages and runs the project's own tests
```

`make signoff` runs the whole sign-off (`signoff run signoff/kinbeat.toml`) at all five corners with mismatch, and `signoff run signoff/core.toml` runs the matched core's own configuration. That CI run took 19 minutes on 8 cores and 1.98 CPU-hours in all (of which 1.93 hours were ngspice runs), within the plan's budget of 30 minutes and 3 CPU-hours. CI (`.ci/run`) builds everything, runs the tests and the whole sign-off, and prints the open items of `signoff/pending`.

## Pins

| pin | direction | description |
|---|---|---|
| avdd, avss | supply | 1.6 to 1.95 V, the analog core |
| dvdd, dvss | supply | 1.6 to 1.95 V, the counter |
| en | input | 1 runs, 0 is power-down; asynchronous |
| stress | input | 1 runs the DUT ring alone with the reference switched off, 0 measures; asynchronous, acts only while `en` is high |
| trim[3:0] | input | DUT trim code, static while `en` is high |
| tload | input | 1 switches the known load onto the DUT ring (self-test), 0 in use |
| count[7:0] | output | last valid count, held until the next one and through stress, 0 after power-down |
| valid | output | one `ref_clk` period high when `count` is updated |
| ref_clk | output | buffered reference ring, for a host that captures `count`; low outside measure mode |

## Layout of the project

| folder | content |
|---|---|
| circuits | one SPICE subcircuit a block, `core.sp` and the macro `kinbeat.sp` |
| rtl | the beat counter |
| layout | the matched core in Magic Tcl from the kit's device generators (`make layout`), one script a block |
| flow | the counter's configuration and constraints for the kit's stock OpenROAD flow (`make flow`) |
| benches | ngspice benches, the scripts that drive the whole-circuit runs and their measurements |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | the project's own tests, with their inputs in `tests/cases` |
| doc | datasheet, design review and design notes |
| records | runs outside CI (`make records`): crossings, fixed codes, ageing and the cut runs of the coupling path |
