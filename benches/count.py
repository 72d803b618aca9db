"""Count bench: wake at the code nearest 1% and take the first valid count, then stress the DUT ring
alone for 1 us and take the first valid count after it."""

import argparse

import numpy

import drive
import measure


TAPS = ["xmacro.dut_tap", "xmacro.ref_tap"]
RAILS = ["xmacro.vdut", "xmacro.vref"]
SAVED = ["en", "stress", "q", "ref_clk", "valid"] + TAPS + RAILS + [f"c{bit}" for bit in range(8)]
STRESS_TIME = 1e-6
# the time step of the coupled run and of the rings-alone runs that it is compared with; at 20 ps
# the two kinds of run carry period errors that differ by up to half a count at ff_cold
STEP_PERIODS = 300
RAIL_FIGURES = ["own_rail_offset_pct", "own_rail_dut_v", "own_rail_ref_v", "joint_rail_dut_v", "joint_rail_ref_v"]


def count_figures(data, offset_pct, supply, logic_supply):
    """First valid count after the wake, its error, its count time and its time from release."""
    time = data["time"]
    half, logic_half = supply / 2, logic_supply / 2
    release = measure.crossings(time, data["en"], half, +1)
    if len(release) == 0:
        raise measure.MeasurementError("en never rises")
    release = release[-1]
    clock_period = measure.period(time, data["ref_clk"], half)
    found = [report for report in measure.reports(data, logic_half) if report[0] > release]
    if not found:
        raise measure.MeasurementError("no valid count after the wake")
    first_time, first = found[0]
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
        ("beat_ratio", beat_ratio),
        ("ref_clk_edges", between),
        ("error_counts", abs(first - beat_ratio)),
        ("time_us", (first_time - start) * 1e6),
        ("valid_us", (first_time - release) * 1e6),
    ]


def stress_figures(data, offset_pct, supply, logic_supply):
    """Reference rail over the last half of the stress, and the first valid count after it."""
    time = data["time"]
    half = supply / 2
    rises = measure.crossings(time, data["stress"], half, +1)
    falls = measure.crossings(time, data["stress"], half, -1)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise measure.MeasurementError("stress is not one pulse")
    start, end = rises[0], falls[0]
    late = (time >= 0.5 * (start + end)) & (time <= end)
    if late.sum() < 2:
        raise measure.MeasurementError("no samples of the reference rail in the last half of the stress")
    rail = data["xmacro.vref"][late]
    during = [report for report in measure.reports(data, logic_supply / 2) if start < report[0] < end]
    if during:
        raise measure.MeasurementError(f"{len(during)} valid counts while stress was high")
    after = [report for report in measure.reports(data, logic_supply / 2) if report[0] > end]
    if not after:
        raise measure.MeasurementError("no valid count after the stress")
    after_time, after_count = after[0]
    beat_ratio = 100 / abs(offset_pct)
    return [
        ("stress_us", (end - start) * 1e6),
        ("stress_rail_mv", float(numpy.max(numpy.abs(rail))) * 1e3),
        ("count_after_stress", after_count),
        ("stress_valid_us", (after_time - end) * 1e6),
        ("stress_error_counts", abs(after_count - beat_ratio)),
    ]


def counted_beats(data, supply, logic_supply):
    """The beat that each valid count measured, between the two taken edges of q before its report.

    The stretch from each release (the wake and the end of the stress) is searched on its own,
    because the counter starts its hold-off again there.
    """
    time = data["time"]
    half = supply / 2
    wake = measure.crossings(time, data["en"], half, +1)[-1]
    stress_start = measure.crossings(time, data["stress"], half, +1)[0]
    stress_end = measure.crossings(time, data["stress"], half, -1)[0]
    clock_period = measure.period(time, data["ref_clk"], half)
    found = measure.reports(data, logic_supply / 2)
    windows = []
    for release, stop in ((wake, stress_start), (stress_end, time[-1])):
        taken = measure.taken_edges(time, data["q"], half, clock_period, release)
        for report_time, _ in found:
            before = taken[taken < report_time]
            if release < report_time < stop and len(before) >= 2:
                windows.append((before[-2], before[-1]))
    return windows


def pulling_figures(data, offset_pct, supply, logic_supply):
    """Offset from both taps' mean periods over the counted beats, against the free-running one."""
    time = data["time"]
    windows = counted_beats(data, supply, logic_supply)
    offset, dut_period, ref_period = measure.coupled_offset(time, data[TAPS[0]], data[TAPS[1]], supply / 2, windows)
    return [
        ("coupled_beats", len(windows)),
        ("coupled_dut_period_ns", dut_period * 1e9),
        ("coupled_ref_period_ns", ref_period * 1e9),
        ("coupled_rail_dut_v", measure.mean_over(time, data[RAILS[0]], windows)),
        ("coupled_rail_ref_v", measure.mean_over(time, data[RAILS[1]], windows)),
        ("coupled_offset_pct", offset),
        ("pulling_counts", abs(100 / offset - 100 / abs(offset_pct))),
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="DUT code instead of the one nearest 1%%")
    parser.add_argument("--rewake-ns", type=float, help="run, then power down this long before the counted wake")
    parser.add_argument("--dut-pfet-shift-mv", type=float,
                        help="raise the threshold magnitude of the DUT ring's pfets by this much, as ageing")
    options = parser.parse_args()
    supply = float(measure.environment("SIGNOFF_VDD"))
    logic_supply = float(measure.environment("SIGNOFF_DVDD"))
    search_settings = settings = ""
    if options.dut_pfet_shift_mv:
        search_settings = drive.pfet_shift("xcore.xdut", options.dut_pfet_shift_mv)
        settings = drive.pfet_shift("xmacro.xcore.xdut", options.dut_pfet_shift_mv)
    code, offset, ref_period, log = drive.search(1, fixed_code=options.code, settings=search_settings,
                                                 step_periods=STEP_PERIODS)
    step = measure.log_value(log, "tran_step")

    # a saturated count lasts 255 periods
    beat = min(100 / abs(offset), 255) if offset else 255
    wake = 20e-9
    en_wave = None
    if options.rewake_ns:
        down = 320e-9
        wake = down + options.rewake_ns * 1e-9
        en_wave = (f"pwl(0 0 20n 0 20.1n {supply} {down:.6g} {supply} {down + 1e-10:.6g} 0 "
                   f"{wake:.6g} 0 {wake + 1e-10:.6g} {supply})")
    # two beats and a hold-off from each release, with room for a slow rail
    window = (2 * beat + 40) * ref_period + 200e-9
    limit = 1.5 * (wake + window + STRESS_TIME + window)
    figures = [("code", code), ("step_ps", step * 1e12), ("free_offset_pct", offset)]
    figures += [(name, measure.log_value(log, name)) for name in RAIL_FIGURES]
    if options.dut_pfet_shift_mv:
        figures.append(("dut_pfet_shift_mv", options.dut_pfet_shift_mv))
    if options.code is not None:
        # a forced code may sit at no offset at all, so only the reports are listed
        data, found = drive.coupled("count", code, supply, 2, 1.5 * (wake + 3 * 255 * ref_period), SAVED,
                                    settings=settings, step=step)
        return figures + [(f"report_{index + 1}", count) for index, (_, count) in enumerate(found)]
    stress = drive.pulse_at("vstress", 0, supply, f"{STRESS_TIME:.6g}")
    data, _ = drive.coupled("count", code, supply, 2, limit, SAVED, at_report={1: stress}, en_wave=en_wave,
                            settings=settings, step=step)
    return (figures + count_figures(data, offset, supply, logic_supply)
            + stress_figures(data, offset, supply, logic_supply)
            + pulling_figures(data, offset, supply, logic_supply))


if __name__ == "__main__":
    measure.run(main)
