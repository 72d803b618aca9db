"""RTN bench: one telegraph trap recovered from 60 s of model counts, and garbled traces refused."""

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


def main():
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
