# Kinbeat

Kinbeat is a beat-frequency degradation monitor for SKY130, built as a hard macro for an automotive controller. It reports in-field drift of its transistors without a tester. A DUT ring oscillator runs about 1% faster than an identical reference ring, a transmission-gate flip-flop samples the DUT ring on the reference ring's edges, and a counter clocked by the reference ring counts reference periods per beat period. One count is 0.01 percentage points of frequency offset at a 1% offset, and ageing of the DUT ring raises the count.

```
 en ──► enable ──┬─► en_b ──► header (hvt PMOS) ──► vring ──────────────────┐
                 └─► en_ring (delayed) ─┬───────────────┐                    │
 trim[3:0] ───────────┐                 │               │      matched core  │
 tload ──────────┐    │   ┌─────────────▼──────┐  ┌─────▼──────────────┐     │
                 │    └──►│ DUT ring, n0:      │  │ REF ring, n0:      │◄────┘
                 └───────►│ trim bank, load    │  │ bank at 1100,      │
                          └─────────┬──────────┘  │ load held off      │
                                tap buffer         └─────────┬──────────┘
                                    │ d                  tap buffer
                                    └──► TG master-slave DFF ◄── ck ┤
                                               │ q                  └─► clock buffer ─► clamp ─► ref_clk
                                             clamp
                                               ▼
                 beat counter (SystemVerilog, clocked by ref_clk) ─► count[7:0], valid
```

## Results

RESULTS

## Getting started

The machine needs ngspice with XSPICE d_cosim, Icarus Verilog, Yosys, Python 3 and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. These two commands do all the set-up:

```
make count    # the whole circuit wakes and measures two counts at typical
make test     # installs the test packages and runs the project's own tests
```

`make signoff` runs the whole sign-off (`signoff run signoff/kinbeat.toml`) at all five corners with mismatch, which takes about an hour on 8 cores. CI (`.ci/run`) builds everything, runs the tests and the whole sign-off, and prints the open items of `signoff/pending`.

## Pins

| pin | direction | description |
|---|---|---|
| avdd, avss | supply | 1.6 to 1.95 V, the analog core |
| dvdd, dvss | supply | 1.6 to 1.95 V, the counter |
| en | input | 1 runs, 0 is power-down; asynchronous |
| trim[3:0] | input | DUT trim code, static while `en` is high |
| tload | input | 1 switches the known load onto the DUT ring (self-test), 0 in use |
| count[7:0] | output | last valid count, held until the next one |
| valid | output | one `ref_clk` period high when `count` is updated |
| ref_clk | output | buffered reference ring, for a host that captures `count` |

## Layout of the project

| folder | content |
|---|---|
| circuits | one SPICE subcircuit a block, `core.sp` and the macro `kinbeat.sp` |
| rtl | the beat counter |
| benches | ngspice benches, the scripts that drive the whole-circuit runs and their measurements |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | the project's own tests, with their inputs in `tests/cases` |
| doc | datasheet, design review and design notes |
