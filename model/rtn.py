"""Telegraph-trap estimator: amplitude and time constants of one trap from a count trace."""

import collections
import math
import os
import warnings

import numpy


SAMPLE_STEP = 20e-6
STEP_TOLERANCE = 1e-3
SHORTEST_FRACTION = 0.9
COUNT_MIN = 17
COUNT_MAX = 255
SEPARATION_SPREADS = 4
SHORTEST_TAU_SAMPLES = 10
HEADER = ["time_us", "count"]

# Kolmogorov-Smirnov bound at the 1% level for a fully known law. The dwell mean is fitted from the
# same dwells, which brings the law closer to them, so a true trap is refused far less often than 1 in 100.
EXPONENTIAL_BOUND = 1.63

Trap = collections.namedtuple("Trap", "amplitude tau_capture tau_emission free_count captured_count")


class Refused(Exception):
    def __init__(self, rule, message):
        super().__init__(f"{rule}: {message}")
        self.rule = rule


def read_trace(path):
    """Time in seconds and counts from a trace file with the columns time_us and count."""
    if not os.path.isfile(path):
        raise Refused("missing", f"no trace file {path}")
    with open(path) as handle:
        header = next((line for line in handle if line.strip() and not line.startswith("#")), None)
        if header is None:
            raise Refused("empty", f"{path} holds no header and no samples")
        if [name.strip() for name in header.split(",")] != HEADER:
            raise Refused("unparsed", f"{path} has the header {header.strip()!r}, not {','.join(HEADER)}")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = numpy.loadtxt(handle, delimiter=",", comments="#", ndmin=2)
        except ValueError as error:
            raise Refused("unparsed", f"{path} has a line that is not a time and a count: {error}")
    if data.size == 0:
        raise Refused("empty", f"{path} holds a header but no samples")
    return data[:, 0] * 1e-6, data[:, 1]


def check_trace(time, counts, duration, step):
    if len(time) < 2:
        raise Refused("length", f"the trace holds {len(time)} sample")

    steps = numpy.diff(time)
    wrong = numpy.flatnonzero(numpy.abs(steps - step) > STEP_TOLERANCE * step)
    if len(wrong):
        raise Refused("time step", f"the time column steps by {steps[wrong[0]] * 1e6:.6g} us after sample {wrong[0]}, "
                      f"not by {step * 1e6:.6g} us")

    length = len(time) * step
    if length < SHORTEST_FRACTION * duration:
        raise Refused("length", f"the trace lasts {length:.6g} s of the {duration:.6g} s asked")

    bad = numpy.flatnonzero(~numpy.isfinite(counts) | (counts != numpy.round(counts))
                            | (counts < COUNT_MIN) | (counts > COUNT_MAX))
    if len(bad):
        raise Refused("counts", f"count {counts[bad[0]]} at sample {bad[0]} is not an integer "
                      f"from {COUNT_MIN} to {COUNT_MAX}")


def spread_of(values, weights):
    """Mean and variance of a group of counts, the variance including the counter's own quantisation."""
    mean = numpy.average(values, weights=weights)
    return mean, numpy.average((values - mean) ** 2, weights=weights) + 1 / 12


def levels(counts):
    """Free and captured count levels, split at the minimum-error threshold of the count histogram.

    The criterion is from Kittler and Illingworth, "Minimum error thresholding" (Pattern Recognition,
    1986). It holds when one level is occupied far less than the other, as with a 2.5 ms capture and a
    405 ms emission, where Otsu's method would split the larger level in two.
    """
    values, weights = numpy.unique(counts, return_counts=True)
    if len(values) < 2:
        raise Refused("levels", f"every count reads {values[0]:g}, so the trace has one level")

    best = None
    for split in range(1, len(values)):
        low, low_variance = spread_of(values[:split], weights[:split])
        high, high_variance = spread_of(values[split:], weights[split:])
        share = weights[:split].sum() / weights.sum()
        error = (share * math.log(low_variance / share ** 2)
                 + (1 - share) * math.log(high_variance / (1 - share) ** 2))
        if best is None or error < best[0]:
            best = (error, low, high, math.sqrt(max(low_variance, high_variance)))

    _, low, high, spread = best
    if high - low <= SEPARATION_SPREADS * spread:
        raise Refused("levels", f"levels {low:.3f} and {high:.3f} are closer than {SEPARATION_SPREADS} times "
                      f"their spread {spread:.3f}")
    return low, high


def hysteresis(counts, low, high):
    """Captured (True) or free at every sample, switching only on crossing the far third."""
    marks = numpy.zeros(len(counts), dtype=numpy.int8)
    marks[counts >= low + 2 * (high - low) / 3] = 1
    marks[counts <= low + (high - low) / 3] = -1
    if marks[0] == 0:
        marks[0] = 1 if counts[0] > (low + high) / 2 else -1

    latest = numpy.where(marks != 0, numpy.arange(len(counts)), 0)
    numpy.maximum.accumulate(latest, out=latest)
    return marks[latest] > 0


def dwells(states):
    """Lengths in samples of the whole dwells in each state; the first and last are cut by the trace."""
    edges = numpy.flatnonzero(numpy.diff(states)) + 1
    bounds = numpy.concatenate(([0], edges, [len(states)]))
    lengths = numpy.diff(bounds)[1:-1]
    captured = states[bounds[1:-2]]
    return lengths[~captured], lengths[captured]


def time_constants(free, captured, step):
    """Mean dwell times of the continuous process behind the sampled one.

    Sampled every step, the trap leaves a state between samples with probability
    q = k / (k_c + k_e) * (1 - exp(-(k_c + k_e) * step)), which is solved here for both rates.
    """
    for name, lengths in (("free", free), ("captured", captured)):
        if len(lengths) == 0:
            raise Refused("time constant", f"the trace holds no whole dwell in the {name} state")
    leave_free = len(free) / free.sum()
    leave_captured = len(captured) / captured.sum()
    total = leave_free + leave_captured
    if total >= 1:
        raise Refused("time constant", "the trap switches at nearly every sample")

    rate = -math.log(1 - total) / step
    tau_capture = total / (rate * leave_free)
    tau_emission = total / (rate * leave_captured)
    for name, tau in (("capture", tau_capture), ("emission", tau_emission)):
        if tau < SHORTEST_TAU_SAMPLES * step:
            raise Refused("time constant", f"the {name} time constant {tau * 1e6:.4g} us is under "
                          f"{SHORTEST_TAU_SAMPLES} samples")
    return float(tau_capture), float(tau_emission)


def check_exponential(lengths, name):
    """Kolmogorov-Smirnov distance of the dwells from the geometric law of a sampled exponential."""
    leave = len(lengths) / lengths.sum()
    ends = numpy.unique(numpy.concatenate((lengths, lengths - 1)))
    ends = ends[ends >= 1]
    found = numpy.searchsorted(numpy.sort(lengths), ends, side="right") / len(lengths)
    expected = 1 - (1 - leave) ** ends
    distance = numpy.max(numpy.abs(found - expected))
    bound = EXPONENTIAL_BOUND / math.sqrt(len(lengths))
    if distance > bound:
        raise Refused("exponential", f"the {len(lengths)} {name} dwells lie {distance:.3f} from an exponential law, "
                      f"over {bound:.3f}")


def estimate(time, counts, duration, step=SAMPLE_STEP):
    """One trap from a trace asked to last duration; the captured level is the higher count.

    The DUT ring is trimmed faster than the reference, so a trap that slows it lowers the offset and
    raises the count.
    """
    time = numpy.asarray(time, dtype=float)
    counts = numpy.asarray(counts, dtype=float)
    check_trace(time, counts, duration, step)

    low, high = levels(counts)
    states = hysteresis(counts, low, high)
    free, captured = dwells(states)
    tau_capture, tau_emission = time_constants(free, captured, step)
    check_exponential(free, "free")
    check_exponential(captured, "captured")

    free_count = float(numpy.mean(counts[~states]))
    captured_count = float(numpy.mean(counts[states]))
    amplitude = 1 - (1 + 1 / captured_count) / (1 + 1 / free_count)
    return Trap(amplitude, tau_capture, tau_emission, free_count, captured_count)


def estimate_file(path, duration, step=SAMPLE_STEP):
    time, counts = read_trace(path)
    return estimate(time, counts, duration, step)
