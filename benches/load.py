"""Load bench: two counts with the known load off, then two with it on, in one run, against
free-running offsets."""

import drive
import measure


TAPS = ["xmacro.dut_tap", "xmacro.ref_tap"]
SAVED = ["en", "q", "ref_clk", "valid", "pin_tload"] + [f"c{bit}" for bit in range(8)] + TAPS


def loaded_run():
    """One more free-running run of the dut at the chosen code with the load on, on the joint rail."""
    return """
.control
foreach bit 3 2 1 0
  let level = vsup*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
  alter vtrim$bit dc = $&level
end
alter vtload dc = $&vsup
alter @ven_dut[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
set ring_tap = dut_tap
alter vavdd dc = $dut_supply
.include $ROOT/benches/include/free_period.sp
alter vavdd dc = $&vsup
let x = 100*($ref_period/free_period - 1)
echo "free_loaded_offset_pct = $&x"
.endc
"""


def main():
    supply = float(measure.environment("SIGNOFF_VDD"))
    code, free_low, ref_period, log = drive.search(0, drive.inline_text(loaded_run()))
    free_high = measure.log_value(log, "free_loaded_offset_pct")

    # two counts, the load raised once the second is reported, one count across the change, two more
    beats = 3 * 100 / abs(free_low) + 3 * 100 / abs(free_high)
    limit = 1.5 * (300e-9 + (beats + 60) * ref_period)
    raise_load = drive.step_at("vpin_tload", 0, supply)
    data, found = drive.coupled("load", code, supply, 5, limit, SAVED, at_report={2: raise_load})
    counts = [count for _, count in found[:5]]
    change = measure.crossings(data["time"], data["pin_tload"], supply / 2, +1)
    if len(change) != 1 or not found[1][0] < change[0] < found[2][0]:
        raise measure.MeasurementError("the known load did not rise between the second and third counts")
    counts_low, counts_high = counts[0:2], counts[3:5]
    free, measured, error = measure.load_shift(free_low, free_high, counts_low, counts_high)

    time = data["time"]
    release = measure.crossings(time, data["en"], supply / 2, +1)[0]
    clock_period = measure.period(time, data["ref_clk"], supply / 2)
    taken = measure.taken_edges(time, data["q"], supply / 2, clock_period, release)
    if len(taken) < 2:
        raise measure.MeasurementError("the run has no whole beat")
    offsets = measure.window_offsets(time, data[TAPS[0]], data[TAPS[1]], supply / 2, taken[0], taken[1])

    return [
        ("code", code),
        ("free_unloaded_pct", free_low),
        ("free_loaded_pct", free_high),
        ("count_unloaded_1", counts_low[0]),
        ("count_unloaded_2", counts_low[1]),
        ("count_across_change", counts[2]),
        ("count_loaded_1", counts_high[0]),
        ("count_loaded_2", counts_high[1]),
        ("measured_shift_pct", measured),
        ("shift_pct", free),
        ("error_pct", error),
        ("pulling_spread_pct", offsets.max() - offsets.min()),
    ]


if __name__ == "__main__":
    measure.run(main)
