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

The figures below come from one run of `.ci/run` on a clean clone of commit 6eb6adc (an earlier run on commit 813f054 gave the same figures), at the five corners of the specification, with 30 fixed-seed mismatch samples at ss_cold and ss_hot. The macro's configuration (`signoff/kinbeat.toml`) ends in `SIGNOFF PASS`. Every analog figure is from the extracted layout of the matched core (capacitance-only, Magic's extraction with its parallel fingers merged), with the enable, headers, rail join, clock buffer and output clamps as schematics with junction areas and estimated wire loads, and the counter's own RTL co-simulated through d_cosim. The counter's slack is from its routed netlist through the kit's stock OpenROAD flow, the model figures from `model/kinbeat.py`, and the logic figures from Icarus. A free-running offset is taken from each ring running alone on the rail that both rings draw in measure mode.

| row | limit | worst | at | netlist |
|---|---|---|---|---|
| DUT ring frequency | 100 to 400 MHz | 140.1 to 289.6 MHz | ss_hot, ff_cold | extracted core |
| reference ring frequency | 100 to 400 MHz | 138.9 to 287.3 MHz | ss_hot, ff_cold | extracted core |
| largest trim step | at most 0.3% | 0.270% | ss_hot | extracted core |
| offset after trim, 30 mismatch samples | 0.8 to 1.2% | 0.884 to 1.113% | ss_cold, ss_hot | extracted core |
| known-load shift | 0.2 to 0.3 points | 0.231 to 0.273 | ss_cold, ff_cold | extracted core |
| known-load accuracy | at most 0.03 points | 0.0059 | ff_cold | extracted core |
| count time at 1% | at most 1 us | 0.839 us | ss_hot | extracted core |
| first valid count less the free-running beat ratio, one run a corner | at most 2 counts | 0.57 (91 against 91.57) | ss_cold | extracted core |
| four counts at typical with injected jitter | at most 2 counts | 0.72 (counts 96, 95, 96, 95 against 95.72) | tt | extracted core |
| power-down release to first valid count, code nearest 1%, `tload` low | at most 2.5 us | 1.60 us | ss_hot | extracted core |
| power-down current | at most 500 nA | 314 nA | ff_hot | extracted core |
| active current at typical, 20 fF on `ref_clk` and 10 fF on `q` | at most 0.8 mA | 0.760 mA | tt | extracted core |
| offset moved by a 100 mV supply step (stretch) | at most 0.02 points | 0.037 | ss_cold | extracted core, not met, gates nothing |
| model count less transistor count at 1% | at most 2 counts | 1 (96 against 95) | tt | model and extracted core |
| telegraph trap amplitude recovered | within 10% | 0.006% | ff_cold | model |
| telegraph trap capture time recovered | within 25% | 21.4% | ss_cold | model |
| telegraph trap emission time recovered | within 25% | 9.1% | ff_cold | model |
| garbled traces refused | all | all 8 | every corner | model |
| counter bench against the model | no failure | 0 of 349 reports | | RTL |
| outputs unknown after reset | none | 0 of 10809 bit checks | | RTL |
| counter setup slack, ss_100C_1v60 and ff_n40C_1v95, 2.5 ns, 5% derate | at least 0 ns | 0.383 ns | slow | routed counter |
| counter hold slack, same corners | at least 0 ns | 0.185 ns | fast | routed counter |
| route violations of the counter | none | 0 | | routed counter |

Rows of the project's own, at every corner unless stated:

| row | limit | worst | at |
|---|---|---|---|
| sigma of the free-running offset at code 1000, 30 samples (slow corners) | at most 0.35% | 0.340% | ss_cold |
| count-only trim on 30 mismatch parts of the model (slow corners) | all between 0.8 and 1.2%, none slower | 30 of 30, 0.896 to 1.123%, none slower | ss_hot |
| reference rail over the last half of 1 us of stress | at most 50 mV | 0.12 mV | ff_hot |
| stress falling to the first valid count, code nearest 1%, `tload` low | at most 2.5 us | 1.28 us | ss_hot |
| first valid count after stress less the beat ratio, one run a corner | at most 2 counts | 0.57 (91 against 91.57) | ss_cold |
| pulling: count from the coupled run's mean tap periods less the count from the free-running offset | at most 0.5 counts | 0.12 | ff_cold |
| peak avdd current at wake | at most 40 mA | 20.7 mA | tt |
| lower rail at its ring's release | at least 95% of avdd | 99.98% | ff_cold |
| mean vdut less vref in measure mode | at most 0.03 mV | 0.024 mV | ff_cold |

A count is a whole number of reference periods, so a single count can lie up to one count from the beat ratio of the running rings by the phase of the beat against the reference edges. The count rows give one run a corner, each at the phase that its wake gave. The first valid count comes up to two beats and 21 `ref_clk` periods after the reference ring starts, so a count that has risen with ageing, or the count with `tload` high, takes longer than the 2.5 us rows, up to 531 periods (3.8 us at the slowest corner) besides the charge of the rails. The datasheet's section Use by a host gives the wait.

Three planted faults are caught in the same run: a trim bank whose bit 1 is drawn as one unit (trim step), the sampler's clock taken from the DUT tap (model agreement) and a hold-off of 15 periods (logic bench). In the core's own configuration (`signoff/core.toml`) the drawn core passes DRC in both decks and LVS, the layout fault (a missing via to a MIM top plate) is caught, and its rings run at the frequencies above. That configuration ends in `SIGNOFF OPEN`, because signoff holds its two ring rows open while the enable, headers and join of the ring bench have no layout. The specification draws only the matched core, so these two rows stand in `signoff/pending` with reasons that start with 'tool:'.

The jitter of the beat bench is an estimate: ngspice devices are silent in transient, so seeded current sources sized from `.noise` runs of single ring stages, flicker noise included, stand in for it.

## Getting started

The machine needs ngspice with XSPICE d_cosim, Icarus Verilog, Yosys, the kit's OpenROAD flow scripts (`$FLOW_HOME`) with OpenSTA, Python 3 and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. These two commands do all the set-up:

```
make count    # at typical, the whole circuit wakes, counts, runs 1 us of stress and counts again
make test     # installs the test packages and runs the project's own tests
```

`make signoff` runs the whole sign-off (`signoff run signoff/kinbeat.toml`) at all five corners with mismatch, and `signoff run signoff/core.toml` runs the matched core's own configuration. That CI run took 25 minutes on 8 cores and 2.59 CPU-hours in all, printed by CI, within the plan's budget of 30 minutes and 3 CPU-hours. The same commit's `.ci/run`, run on a clean clone held to two cores (`taskset -c 0,1`, so `nproc` gave 2), passed with the same figures in 79 minutes and 2.50 CPU-hours. Later clean-clone runs on 8 cores with the same benches and figures took 3.01 CPU-hours and 29 minutes (commit 9ac2f0d), 2.93 CPU-hours and 28 minutes (commit 30b50b1) and 3.28 CPU-hours and 31 minutes (commit 1183468), with most benches slower in ngspice time than in the run of 6eb6adc. The budget is therefore not met on this machine, and it is listed as unmet in `signoff/pending`. CI (`.ci/run`) builds everything, runs the tests and the whole sign-off, and prints the open items of `signoff/pending`.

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
| ref_clk | output | buffered reference ring, for a host that captures `count`; low outside measure mode, driven from `avdd` and sized for 30 fF in all, the counter's clock input included |

The benches load `ref_clk` with 20 fF and `q` with 10 fF for the counter's inputs and their wiring, and the clamp that drives `q` into the counter is sized for the same load as that of `ref_clk`. Each femtofarad on `ref_clk` adds `avdd` times the reference frequency to the analog supply current, about 0.37 uA at typical, so a host that adds more than 10 fF should buffer it on its own supply.

## Layout of the project

| folder | content |
|---|---|
| circuits | one SPICE subcircuit a block, `core.sp` and the macro `kinbeat.sp` |
| rtl | the beat counter |
| layout | the matched core in Magic Tcl from the kit's device generators (`make layout`), one script a block, and the merge of its extraction for simulation (`make extract`) |
| flow | the counter's configuration and constraints for the kit's stock OpenROAD flow (`make flow`) |
| model | the Python model of the macro and the telegraph-trap estimator |
| benches | ngspice benches, the scripts that drive the whole-circuit runs and their measurements, and the Icarus benches of the counter |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | the project's own tests, with their inputs in `tests/cases` |
| doc | datasheet, design review and design notes |
| records | runs outside CI (`make records`): crossings, fixed codes, ageing and the cut runs of the coupling path |
