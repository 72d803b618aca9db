"""Reset bench: the beat counter in Icarus from an unknown power-up state, every output bit checked after reset."""

import argparse
import os
import sys

from logic import ROOT, SOURCE, BenchError, read_log, simulate, work_folder


BENCH = os.path.join(ROOT, "benches", "rtl", "reset_tb.sv")
OUTPUT_BITS = 9


def run(work, source=SOURCE):
    os.makedirs(work, exist_ok=True)
    log = simulate(work, BENCH, [source])
    with open(os.path.join(work, "reset.log"), "w") as handle:
        handle.write(log)

    figures, failures = read_log(log, ("cycles", "reports", "unknown_outputs", "checked_outputs"))
    # one check in reset, then one a cycle
    expected = OUTPUT_BITS * (figures["cycles"] + 1)
    if figures["checked_outputs"] != expected:
        raise BenchError(f"{figures['checked_outputs']} bits checked, {expected} expected")
    if len(failures) > figures["unknown_outputs"]:
        raise BenchError(f"{len(failures)} FAIL lines for {figures['unknown_outputs']} unknown bits")
    return figures, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="work folder (default $SIGNOFF_DIR, or build/reset)")
    arguments = parser.parse_args()
    work = work_folder(arguments.work, "reset")

    try:
        figures, failures = run(work)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in failures:
        print(line)
    print(f"{figures['cycles']} clk periods after release, {figures['reports']} reports, in {work}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"checked_outputs = {figures['checked_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
