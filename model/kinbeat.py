import math

import numpy

from model import telegraph


BOLTZMANN = 1.380649e-23
HOLD_OFF_PERIODS = 16
SATURATED = 255
REPORT_LATENCY = 3
TARGET_OFFSET = 0.01
LIGHT_STAGES = 10
# the beat bench holds its injected noise for 50 ps, so it is white up to 10 GHz, and the stages'
# own bandwidth ends well below that
BAND_TOP = 10e9


def sampled_q(offset, periods, phase=0.0, jitter=0.0, seed=1):
    """Sampler output after each rising reference edge.

    The DUT tap is high for the first half of each of its cycles. Jitter is
    the rms timing error, in reference periods, that the two rings gather
    against each other in one reference period, so the phase walks at random.
    """
    steps = numpy.ones(periods)
    if jitter > 0.0:
        rng = numpy.random.default_rng(seed)
        steps += jitter * rng.standard_normal(periods)
    steps[0] = 0.0
    phases = phase + (1.0 + offset) * numpy.cumsum(steps)
    return [int(value) for value in (numpy.mod(phases, 1.0) < 0.5)]


def taken_edges(q):
    """Rising edges of the resynchronised q that pass the hold-off, as clk edges from the release.

    The synchroniser is still in reset at edge 0, so q reads low there and q[0] is never seen. The
    release counts as an edge of q for the hold-off.
    """
    level = 0
    last_edge = 0
    taken = []
    for cycle in range(1, len(q)):
        bit = 1 if q[cycle] else 0
        if bit == level:
            continue
        if bit and cycle - last_edge >= HOLD_OFF_PERIODS:
            taken.append(cycle)
        level, last_edge = bit, cycle
    return taken


def beat_counts(q):
    """Reports of the beat counter, as (clk edge, count), for a q stream that starts at its release.

    q[c] is the level at clk edge c, where edge 0 is the internal release. An edge of q is dated by
    the clk edge that first samples its new level. A count starts at the release, at a taken edge or
    at a saturation, 255 periods after a start with no taken edge, and it is reported REPORT_LATENCY
    edges after the taken edge or saturation that ends it. A taken edge exactly 255 periods after the
    start ends the count in place of a saturation.
    """
    reports = []
    start = 0
    started = False
    edges = iter(taken_edges(q))
    edge = next(edges, None)

    while start + REPORT_LATENCY < len(q):
        end = start + SATURATED
        if edge is not None and edge <= end:
            # the interval from the release or from a saturation is discarded
            if started:
                reports.append((edge + REPORT_LATENCY, edge - start))
            start, started = edge, True
            edge = next(edges, None)
        else:
            reports.append((end + REPORT_LATENCY, SATURATED))
            start, started = end, False

    return [report for report in reports if report[0] < len(q)]


# offset and count

def frequency_offset(dut_frequency, ref_frequency):
    return dut_frequency / ref_frequency - 1


def offset_from_periods(dut_period, ref_period):
    return ref_period / dut_period - 1


def beat_ratio(x):
    return math.inf if x == 0 else 1 / abs(x)


def counts(x, reports=1, phase=0.0, jitter=0.0, seed=1):
    """Valid counts after a release with the DUT at offset x, the sign of x dropped by the sampler.

    The rings leave power-down together, so the DUT phase starts near 0 at the counter's release.
    """
    # a beat under twice the hold-off takes no edge and reads 255, so the longer run is the fallback
    beat = min(beat_ratio(x), SATURATED)
    for periods in (int((reports + 2) * (beat + HOLD_OFF_PERIODS)) + 20, (reports + 2) * SATURATED):
        found = beat_counts(sampled_q(x, periods, phase, jitter, seed))
        if len(found) >= reports:
            return [count for _, count in found[:reports]]
    raise ValueError(f"{len(found)} reports in {periods} periods at offset {x:.6g}")


def first_count(x, phase=0.0, jitter=0.0, seed=1):
    return counts(x, 1, phase, jitter, seed)[0]


# trim

def code_offsets(dut_periods, ref_period):
    return [offset_from_periods(period, ref_period) for period in dut_periods]


def trim_steps(offsets):
    """Offset lost from each code to the next; the offset falls as the code rises."""
    return [low - high for low, high in zip(offsets[:-1], offsets[1:])]


def nearest_code(offsets, target=TARGET_OFFSET):
    return min(range(len(offsets)), key=lambda code: (abs(offsets[code] - target), code))


def count_only_trim(offsets, load_offsets, phase=0.0, jitter=0.0, seed=1):
    """Code that the host takes from counts alone, or None when no code is accepted.

    A code is accepted when raising tload raises its count, which only a DUT faster than the
    reference does, and the accepted code whose count lies nearest 100 is taken.
    """
    accepted = []
    for code, (x, x_load) in enumerate(zip(offsets, load_offsets)):
        plain = first_count(x, phase, jitter, seed)
        loaded = first_count(x_load, phase, jitter, seed)
        if loaded > plain:
            accepted.append((abs(plain - 1 / TARGET_OFFSET), code))
    if not accepted:
        return None
    return min(accepted)[1]


def mismatch_parts(offsets, load_offsets, sigma, parts, seed=1):
    """Offsets of each part at every code, with and without the known load.

    A part's mismatch moves the DUT against the reference by the same amount at every code,
    because it comes from the rings' own devices and not from the bank.
    """
    rng = numpy.random.default_rng(seed)
    shifts = sigma * rng.standard_normal(parts)
    return [([x + shift for x in offsets], [x + shift for x in load_offsets]) for shift in shifts]


def load_offsets(dut_periods, ref_period, load_period, load_code):
    """Offsets at every code with the known load, which adds the same time to every period."""
    added = load_period - dut_periods[load_code]
    return code_offsets([period + added for period in dut_periods], ref_period)


# noise and jitter

def band_integral(frequency, density, low, high):
    """Integral of a density over low to high, interpolated log-log between the analysis points."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("a density needs at least two points with one frequency each")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0):
        raise ValueError("a density is not a positive number")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"band {low:.4g} to {high:.4g} Hz lies outside the analysis, "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = numpy.log(numpy.concatenate(([low], frequency[inside], [high])))
    levels = numpy.interp(points, numpy.log(frequency), numpy.log(density))
    values = numpy.exp(levels + points)
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)))


def effective_density(frequency, current_density, voltage_density, low, high=BAND_TOP):
    """White current density, A^2/Hz, that puts the stage's own noise voltage over the band on its node.

    Both densities are squares, as .noise gives inoise and onoise. Flicker noise below the stage's
    pole raises the result over the thermal level.
    """
    transfer = numpy.asarray(voltage_density) / numpy.asarray(current_density)
    return band_integral(frequency, voltage_density, low, high) / band_integral(frequency, transfer, low, high)


def node_noise(frequency, voltage_density, low, high=BAND_TOP):
    """Rms noise voltage of a stage's node over the band."""
    return math.sqrt(band_integral(frequency, voltage_density, low, high))


def thermal_density(gm, temperature, gamma):
    return 4 * BOLTZMANN * (temperature + 273.15) * gamma * gm


def period_jitter(light_noise, light_slew, heavy_noise, heavy_slew, light_stages=LIGHT_STAGES):
    """Rms period jitter of one ring, each stage crossing its switching point twice a period.

    The node noise is uncorrelated from one crossing to the next, because the node's own time
    constant is much shorter than a stage delay.
    """
    light_edge = light_noise / light_slew
    heavy_edge = heavy_noise / heavy_slew
    return math.sqrt(2 * (light_stages * light_edge ** 2 + heavy_edge ** 2))


def pair_jitter(ring_period_jitter, ref_period):
    """Jitter of the DUT against the reference per reference period, in reference periods."""
    return math.sqrt(2) * ring_period_jitter / ref_period


def beat_jitter(jitter, x):
    """Rms spread of a beat edge, in reference periods, from jitter gathered over one beat.

    The rings' phase difference grows by x cycles a period, so a timing error of t periods moves
    the crossing by t / x periods.
    """
    beat = beat_ratio(x)
    return jitter * math.sqrt(beat) * beat


# telegraph trap

def trap_counts(x, amplitude, tau_capture, tau_emission, duration, seed=1, phases=16):
    """Count at every sample of a trace with one trap that slows the DUT by amplitude while captured.

    Each count starts at a beat phase drawn afresh, from a table of phases per trap state, because
    a 60 s trace holds three million counts.
    """
    generator = numpy.random.default_rng(seed)
    states = telegraph.trap_states(duration, tau_capture, tau_emission, generator)
    table = numpy.array([[first_count((1 + x) * (1 - amplitude * state) - 1, phase=index / phases)
                          for index in range(phases)] for state in (0, 1)])
    drawn = generator.integers(0, phases, len(states))
    return table[states, drawn]
