"""Count bench: wake at the code nearest 1% and take two valid counts."""

import argparse

import drive
import measure


SAVED = ["en", "q", "ref_clk", "valid"] + [f"c{bit}" for bit in range(8)]


def count_figures(data, offset_pct, supply, logic_supply):
    time = data["time"]
    half, logic_half = supply / 2, logic_supply / 2
    release = measure.crossings(time, data["en"], half, +1)
    if len(release) == 0:
        raise measure.MeasurementError("en never rises")
    release = release[-1]
    clock_period = measure.period(time, data["ref_clk"], half)
    found = [report for report in measure.reports(data, logic_half) if report[0] > release]
    if len(found) < 2:
        raise measure.MeasurementError(f"{len(found)} valid counts, two expected")
    (first_time, first), (_, second) = found[0], found[1]
    taken = measure.taken_edges(time, data["q"], half, clock_period, release)
    before = taken[taken < first_time]
    if len(before) < 2:
        raise measure.MeasurementError("the first valid count has no two taken edges of q before it")
    start, end = before[-2], before[-1]
    clock_edges = measure.crossings(time, data["ref_clk"], half, +1)
    between = int(((clock_edges > start) & (clock_edges <= end)).sum())
    beat_ratio = 100 / abs(offset_pct)
    return [
        ("count_1", first),
        ("count_2", second),
        ("beat_ratio", beat_ratio),
        ("ref_clk_edges", between),
        ("error_counts", abs(first - beat_ratio)),
        ("time_us", (first_time - start) * 1e6),
        ("valid_us", (first_time - release) * 1e6),
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="DUT code instead of the one nearest 1%%")
    parser.add_argument("--rewake-ns", type=float, help="run, then power down this long before the counted wake")
    options = parser.parse_args()
    supply = float(measure.environment("SIGNOFF_VDD"))
    logic_supply = float(measure.environment("SIGNOFF_DVDD"))
    code, offset, ref_period, _ = drive.search(1)
    if options.code is not None:
        code, offset = options.code, drive.free_offset(options.code)

    # a saturated count lasts 255 periods
    beat = min(100 / abs(offset), 255) if offset else 255
    wake = 20e-9
    en_wave = None
    if options.rewake_ns:
        down = 320e-9
        wake = down + options.rewake_ns * 1e-9
        en_wave = (f"pwl(0 0 20n 0 20.1n {supply} {down:.6g} {supply} {down + 1e-10:.6g} 0 "
                   f"{wake:.6g} 0 {wake + 1e-10:.6g} {supply})")
    run_time = wake + 20e-9 + (3.5 * beat + 40) * ref_period
    data = drive.coupled("count", code, supply, run_time, SAVED, en_wave=en_wave)
    figures = [("code", code), ("free_offset_pct", offset)]
    if options.code is not None:
        # a forced code may sit at no offset at all, so only the reports are listed
        found = measure.reports(data, logic_supply / 2)
        return figures + [(f"report_{index + 1}", count) for index, (_, count) in enumerate(found)]
    return figures + count_figures(data, offset, supply, logic_supply)


if __name__ == "__main__":
    measure.run(main)
