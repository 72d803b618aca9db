"""Time taken by every bench run of a sign-off report, from its run folder."""

import json
import os
import sys


def run_seconds(folder):
    times = [os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder)]
    return max(times) - min(times) if times else 0.0


def main(reports):
    if not reports:
        print("no sign-off report to read", file=sys.stderr)
        return 1
    status = 0
    for report in reports:
        if not os.path.isfile(report):
            print(f"missing report {report}", file=sys.stderr)
            status = 1
            continue
        with open(report) as handle:
            verdict = json.load(handle).get("verdict")
        spec = os.path.join(os.path.dirname(report), "spec")
        print(f"{report}: verdict {verdict}")
        print("bench, runs, summed seconds, longest run seconds")
        if not os.path.isdir(spec):
            print("  no bench runs")
            continue
        for bench in sorted(os.listdir(spec)):
            path = os.path.join(spec, bench)
            if not os.path.isdir(path):
                continue
            runs = [run_seconds(os.path.join(path, run)) for run in sorted(os.listdir(path))
                    if os.path.isdir(os.path.join(path, run))]
            if runs:
                print(f"  {bench}, {len(runs)}, {sum(runs):.0f}, {max(runs):.0f}")
    print("each run is one single-threaded ngspice job, so its elapsed time is close to its cpu time")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
