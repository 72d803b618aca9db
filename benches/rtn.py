"""RTN bench: one telegraph trap recovered from 60 s of model counts, and garbled traces refused."""

import argparse
import os
import sys
import zlib

import numpy

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import rtn, telegraph  # noqa: E402


DURATION = 60
OFFSET = 0.01
AMPLITUDE = 5e-4
TAU_CAPTURE = 2.5e-3
TAU_EMISSION = 405e-3

CASES = os.path.join(ROOT, "tests", "cases")
CASE_DURATION = 0.3
CLEAN_CASE = "rtn_clean.csv"
GARBLED_CASES = [
    ("rtn_shuffled.csv", "time constant"),
    ("rtn_reversed.csv", "time step"),
    ("rtn_sampled_200us.csv", "time step"),
    ("rtn_truncated.csv", "length"),
    ("rtn_nan.csv", "counts"),
    ("rtn_constant.csv", "levels"),
    ("rtn_missing.csv", "missing"),
    ("rtn_empty.csv", "empty"),
]


def write_trace(path, time, counts):
    time_us = numpy.round(time * 1e6).astype(numpy.int64)
    with open(path, "w") as handle:
        handle.write("time_us,count\n")
        handle.write("\n".join(map("{},{}".format, time_us.tolist(), counts.tolist())))
        handle.write("\n")


def garbled_rejected():
    """1 when the clean case is accepted and every garbled copy is refused by the rule it breaks."""
    try:
        rtn.estimate_file(os.path.join(CASES, CLEAN_CASE), CASE_DURATION)
    except rtn.Refused as error:
        print(f"{CLEAN_CASE} refused, so the garbled cases show nothing: {error}")
        return 0

    rejected = 1
    for name, rule in GARBLED_CASES:
        try:
            rtn.estimate_file(os.path.join(CASES, name), CASE_DURATION)
            print(f"{name} accepted, expected the {rule} rule to refuse it")
            rejected = 0
        except rtn.Refused as error:
            print(f"{name} refused, {error}")
            if error.rule != rule:
                print(f"{name} expected the {rule} rule")
                rejected = 0
    return rejected


def spread(seeds):
    """Mean and sigma of the recovery errors over the model's traces with seeds 0 to seeds - 1, and how
    many traces miss each bound of the specification, since 60 s holds only about 150 capture and
    emission cycles."""
    errors = []
    refused = 0
    for seed in range(seeds):
        time, counts = telegraph.trace(DURATION, OFFSET, AMPLITUDE, TAU_CAPTURE, TAU_EMISSION, seed)
        try:
            trap = rtn.estimate(time, counts, DURATION)
        except rtn.Refused as error:
            print(f"trace of seed {seed} refused, {error}")
            refused += 1
            continue
        errors.append([100 * (trap.amplitude / AMPLITUDE - 1), 100 * (trap.tau_capture / TAU_CAPTURE - 1),
                       100 * (trap.tau_emission / TAU_EMISSION - 1)])
    if not errors:
        raise measure.MeasurementError(f"every one of the {seeds} traces was refused")
    errors = numpy.array(errors)

    figures = [("spread_traces", seeds), ("spread_refused", refused)]
    for column, (name, bound) in enumerate([("amplitude", 10), ("tau_capture", 25), ("tau_emission", 25)]):
        figures += [(f"{name}_error_mean_pct", numpy.mean(errors[:, column])),
                    (f"{name}_error_sigma_pct", numpy.std(errors[:, column], ddof=1)),
                    (f"{name}_error_worst_pct", numpy.max(numpy.abs(errors[:, column]))),
                    (f"{name}_missed", numpy.count_nonzero(numpy.abs(errors[:, column]) > bound))]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=0,
                        help="recover the traces of this many seeds and print the spread of the errors instead")
    arguments = parser.parse_args()
    if arguments.seeds > 0:
        return spread(arguments.seeds)

    corner = measure.environment("SIGNOFF_CORNER")
    folder = measure.environment("SIGNOFF_DIR")

    # the corner only picks the seed, since the model's trace needs no simulation
    seed = zlib.crc32(corner.encode())
    print(f"trace seed {seed} for corner {corner}")
    time, counts = telegraph.trace(DURATION, OFFSET, AMPLITUDE, TAU_CAPTURE, TAU_EMISSION, seed)
    path = os.path.join(folder, "rtn_trace.csv")
    write_trace(path, time, counts)
    try:
        trap = rtn.estimate_file(path, DURATION)
    except rtn.Refused as error:
        raise measure.MeasurementError(f"the model's own trace was refused, {error}")

    return [
        ("amplitude_pct", 100 * trap.amplitude),
        ("tau_capture_ms", 1e3 * trap.tau_capture),
        ("tau_emission_ms", 1e3 * trap.tau_emission),
        ("amplitude_error_pct", 100 * abs(trap.amplitude / AMPLITUDE - 1)),
        ("tau_capture_error_pct", 100 * abs(trap.tau_capture / TAU_CAPTURE - 1)),
        ("tau_emission_error_pct", 100 * abs(trap.tau_emission / TAU_EMISSION - 1)),
        ("garbled_rejected", garbled_rejected()),
    ]


if __name__ == "__main__":
    measure.run(main)
