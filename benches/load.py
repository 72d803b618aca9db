"""Load bench: counts with the known load off and on, against free-running offsets."""

import drive
import measure


TAPS = ["xmacro.dut_tap", "xmacro.ref_tap"]
SAVED = ["en", "q", "ref_clk", "valid"] + [f"c{bit}" for bit in range(8)]


def loaded_run():
    """One more free-running run of the dut at the chosen code with the load on."""
    return """
.control
foreach bit 3 2 1 0
  let level = vsup*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
  alter vtrim$bit dc = $&level
end
alter vtload dc = $&vsup
alter @ven_dut[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
tran 20p $run_time
meas tran loaded_t1 when v(dut_tap)=$&vhalf rise=6
meas tran loaded_t2 when v(dut_tap)=$&vhalf rise=26
let x = 100*($ref_period*20/(loaded_t2-loaded_t1) - 1)
echo "free_loaded_offset_pct = $&x"
.endc
"""


def two_counts(name, code, offset, ref_period, supply, logic_level, settings, saved):
    run_time = 40e-9 + (3.5 * 100 / abs(offset) + 40) * ref_period
    data = drive.coupled(name, code, supply, run_time, saved, settings=settings)
    found = measure.reports(data, logic_level)
    if len(found) < 2:
        raise measure.MeasurementError(f"{name}: {len(found)} valid counts, two expected")
    return data, [count for _, count in found[:2]]


def main():
    supply = float(measure.environment("SIGNOFF_VDD"))
    logic_level = float(measure.environment("SIGNOFF_DVDD")) / 2
    code, free_low, ref_period, log = drive.search(0, loaded_run())
    free_high = measure.log_value(log, "free_loaded_offset_pct")

    data, counts_low = two_counts("unloaded", code, free_low, ref_period, supply, logic_level,
                                  "alter vpin_tload dc = 0", SAVED + TAPS)
    _, counts_high = two_counts("loaded", code, free_high, ref_period, supply, logic_level,
                                f"alter vpin_tload dc = {supply}", SAVED)
    free, measured, error = measure.load_shift(free_low, free_high, counts_low, counts_high)

    time = data["time"]
    release = measure.crossings(time, data["en"], supply / 2, +1)[0]
    clock_period = measure.period(time, data["ref_clk"], supply / 2)
    taken = measure.taken_edges(time, data["q"], supply / 2, clock_period, release)
    if len(taken) < 2:
        raise measure.MeasurementError("the unloaded run has no whole beat")
    offsets = measure.window_offsets(time, data[TAPS[0]], data[TAPS[1]], supply / 2, taken[0], taken[1])

    return [
        ("code", code),
        ("free_unloaded_pct", free_low),
        ("free_loaded_pct", free_high),
        ("count_unloaded_1", counts_low[0]),
        ("count_unloaded_2", counts_low[1]),
        ("count_loaded_1", counts_high[0]),
        ("count_loaded_2", counts_high[1]),
        ("measured_shift_pct", measured),
        ("shift_pct", free),
        ("error_pct", error),
        ("pulling_spread_pct", offsets.max() - offsets.min()),
    ]


if __name__ == "__main__":
    measure.run(main)
