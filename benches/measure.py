"""Edge and count measurements on the waveforms and logs of the benches."""

import os
import re
import sys

import numpy


HOLD_OFF_PERIODS = 16


class MeasurementError(Exception):
    pass


def read_waves(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise MeasurementError(f"{path} is empty")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has {len(header)} names but rows of another width")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in header]
    waves = dict(zip(names, data.T))
    time = waves.get("time")
    if time is None or numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError(f"{path} has no rising time column")
    return waves


def crossings(time, value, level, direction):
    """Interpolated times where value crosses level, direction +1 rising or -1 falling."""
    above = value > level
    if direction > 0:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(time, clock, level, skip=4):
    edges = crossings(time, clock, level, +1)[skip:]
    if len(edges) < 3:
        raise MeasurementError("fewer than three clock edges")
    return float(numpy.median(numpy.diff(edges)))


def taken_edges(time, q, level, clock_period, release):
    """Rising edges of q with no edge of q in the hold-off before them, as the counter takes them."""
    rising = crossings(time, q, level, +1)
    falling = crossings(time, q, level, -1)
    edges = sorted([(t, +1) for t in rising] + [(t, -1) for t in falling])
    taken = []
    previous = release
    for edge_time, direction in edges:
        if edge_time < release:
            continue
        quiet = (edge_time - previous) / clock_period
        if direction > 0 and quiet >= HOLD_OFF_PERIODS - 0.5:
            taken.append(edge_time)
        previous = edge_time
    return numpy.array(taken)


def reports(waves, level, bits=8):
    """(time, count) of every valid pulse, the count read in the middle of the pulse."""
    time = waves["time"]
    starts = crossings(time, waves["valid"], level, +1)
    ends = crossings(time, waves["valid"], level, -1)
    found = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            break
        middle = 0.5 * (start + later[0])
        count = 0
        for bit in range(bits):
            name = f"c{bit}"
            if name not in waves:
                raise MeasurementError(f"no waveform for count bit {name}")
            if numpy.interp(middle, time, waves[name]) > level:
                count += 1 << bit
        found.append((float(start), count))
    return found


def log_value(path, name):
    """The last value printed as 'name = number' in an ngspice log."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no log {path}")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$")
    value = None
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                value = float(match.group(1))
    if value is None:
        raise MeasurementError(f"{path} prints no {name}")
    return value


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    return value


def run(main):
    try:
        for name, value in main():
            print(f"{name} = {value:.6g}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def window_offsets(time, dut, ref, level, start, end, periods=20):
    """Offsets in % of the dut ring against the reference over windows of 20 reference periods."""
    dut_edges = crossings(time, dut, level, +1)
    ref_edges = crossings(time, ref, level, +1)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= end)]
    if len(ref_edges) <= periods or len(dut_edges) < 2:
        raise MeasurementError("too few ring edges for one window of offsets")
    dut_index = numpy.arange(len(dut_edges))
    offsets = []
    for first in range(0, len(ref_edges) - periods):
        t0, t1 = ref_edges[first], ref_edges[first + periods]
        if t0 < dut_edges[0] or t1 > dut_edges[-1]:
            continue
        dut_periods = numpy.interp(t1, dut_edges, dut_index) - numpy.interp(t0, dut_edges, dut_index)
        offsets.append(100 * (dut_periods / periods - 1))
    if not offsets:
        raise MeasurementError("no window of offsets lies inside the dut edges")
    return numpy.array(offsets)


def cycles_between(edges, start, end):
    """Periods of a clock, with fractions, between two times, from its rising edges."""
    if len(edges) < 2 or start < edges[0] or end > edges[-1]:
        raise MeasurementError("the window does not lie inside the clock's edges")
    index = numpy.arange(len(edges))
    return float(numpy.interp(end, edges, index) - numpy.interp(start, edges, index))


def coupled_offset(time, dut, ref, level, windows):
    """Offset in % of the dut ring over whole beats of a coupled run, with both mean periods.

    windows are (start, end) pairs, each one whole beat between taken edges of q.
    """
    if len(windows) == 0:
        raise MeasurementError("no whole beat to average over")
    dut_edges = crossings(time, dut, level, +1)
    ref_edges = crossings(time, ref, level, +1)
    span = dut_cycles = ref_cycles = 0.0
    for start, end in windows:
        if end <= start:
            raise MeasurementError(f"a beat window ends at {end:.6g} s before it starts at {start:.6g} s")
        span += end - start
        dut_cycles += cycles_between(dut_edges, start, end)
        ref_cycles += cycles_between(ref_edges, start, end)
    return 100 * (dut_cycles / ref_cycles - 1), span / dut_cycles, span / ref_cycles


def mean_over(time, value, windows):
    """Time average of a waveform over a set of windows, with its samples at any spacing."""
    total = area = 0.0
    for start, end in windows:
        inside = (time > start) & (time < end)
        points = numpy.concatenate(([start], time[inside], [end]))
        levels = numpy.interp(points, time, value)
        area += float(numpy.sum(0.5 * (levels[1:] + levels[:-1]) * numpy.diff(points)))
        total += end - start
    if total <= 0:
        raise MeasurementError("no time to average over")
    return area / total


def load_shift(free_low_pct, free_high_pct, counts_low, counts_high):
    """Known-load shift in points: free-running, measured from averaged counts, and their difference."""
    if len(counts_low) == 0 or len(counts_high) == 0:
        raise MeasurementError("no counts for one setting of the known load")
    for count in list(counts_low) + list(counts_high):
        if not 0 < count < 255:
            raise MeasurementError(f"count {count} is saturated or empty")
    free = free_low_pct - free_high_pct
    measured = 100 / numpy.mean(counts_low) - 100 / numpy.mean(counts_high)
    return free, measured, abs(measured - free)


def counts_around(found, step_time, settle):
    """Last count reported before a supply step and first count begun after it has settled."""
    before = [count for time, count in found if time < step_time]
    after = [count for time, count in found if time - count_span(found, time) > step_time + settle]
    if not before or not after:
        raise MeasurementError("no whole count on both sides of the step")
    return before[-1], after[0]


def count_span(found, time):
    """Time from the report before this one, the interval that the count covers."""
    times = [t for t, _ in found]
    index = times.index(time)
    return time - times[index - 1] if index > 0 else float("inf")


def worst_error(counts, ratio):
    if len(counts) == 0:
        raise MeasurementError("no counts to compare")
    return max(abs(count - ratio) for count in counts)
