"""Telegraph trap on the DUT ring and the count trace that the counter reads through it."""

import numpy


SAMPLE_STEP = 20e-6
COUNT_MIN = 17
COUNT_MAX = 255


def trap_states(duration, tau_capture, tau_emission, generator, step=SAMPLE_STEP):
    """Occupancy of one trap (1 captured) at every sample, from alternating exponential dwells."""
    captured = generator.random() < tau_emission / (tau_capture + tau_emission)
    means = [tau_emission, tau_capture] if captured else [tau_capture, tau_emission]
    cycles = int(duration / (tau_capture + tau_emission)) + 10
    switches = []
    elapsed = 0.0
    while elapsed <= duration:
        dwells = generator.exponential(numpy.tile(means, cycles))
        switches.append(elapsed + numpy.cumsum(dwells))
        elapsed = switches[-1][-1]
    switches = numpy.concatenate(switches)

    time = numpy.arange(int(round(duration / step))) * step
    flips = numpy.searchsorted(switches, time, side="right")
    return (int(captured) + flips) % 2


def counts(offsets, generator):
    """Counter reading N = 1/|x| at each offset, floored at a beat phase drawn afresh for every count."""
    phase = generator.random(len(offsets))
    with numpy.errstate(divide="ignore"):
        beat = 1 / numpy.abs(offsets)
    return numpy.clip(numpy.floor(beat + phase), COUNT_MIN, COUNT_MAX).astype(int)


def trace(duration, offset, amplitude, tau_capture, tau_emission, seed, step=SAMPLE_STEP):
    """Time and count every sample for one trap that slows the DUT ring by amplitude while captured."""
    generator = numpy.random.default_rng(seed)
    states = trap_states(duration, tau_capture, tau_emission, generator, step)
    offsets = (1 + offset) * (1 - amplitude * states) - 1
    time = numpy.arange(len(states)) * step
    return time, counts(offsets, generator)
