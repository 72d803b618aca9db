"""Count bench: wake at the code nearest 1% and take two valid counts."""

import drive
import measure


SAVED = ["en", "q", "ref_clk", "valid"] + [f"c{bit}" for bit in range(8)]


def count_figures(data, offset_pct, supply, logic_supply):
    time = data["time"]
    half, logic_half = supply / 2, logic_supply / 2
    release = measure.crossings(time, data["en"], half, +1)
    if len(release) == 0:
        raise measure.MeasurementError("en never rises")
    release = release[0]
    clock_period = measure.period(time, data["ref_clk"], half)
    found = measure.reports(data, logic_half)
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
    supply = float(measure.environment("SIGNOFF_VDD"))
    logic_supply = float(measure.environment("SIGNOFF_DVDD"))
    code, offset, ref_period, _ = drive.search(1)
    run_time = 40e-9 + (3.5 * 100 / abs(offset) + 40) * ref_period
    data = drive.coupled("count", code, supply, run_time, SAVED)
    return [("code", code), ("free_offset_pct", offset)] + count_figures(data, offset, supply, logic_supply)


if __name__ == "__main__":
    measure.run(main)
