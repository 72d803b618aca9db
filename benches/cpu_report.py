"""Run time of every ngspice run of a sign-off, from the rusage line that each run prints.

This ngspice build reports the elapsed seconds of the run under rusage (it has no CPU counter), and
each run is single-threaded, so on a machine with a free core per run the figure is its CPU time.
"""

import json
import os
import re
import sys


RUSAGE = re.compile(r"^Total (?:CPU|elapsed) time \(seconds\) = ([0-9.]+)")


def run_seconds(log):
    """The last rusage figure of one ngspice log, which counts from the start of that ngspice; None if it has none."""
    seconds = None
    with open(log, errors="replace") as handle:
        for line in handle:
            match = RUSAGE.match(line)
            if match:
                seconds = float(match.group(1))
    return seconds


def group_of(folder, path):
    """Bench or fault that a log belongs to: the first two folders below the report's own."""
    parts = os.path.relpath(path, folder).split(os.sep)
    return "/".join(parts[:2]) if len(parts) > 2 else parts[0]


def report_groups(report):
    """Runs and seconds of every bench or fault, and the ngspice logs that print no run time."""
    folder = os.path.dirname(report)
    groups = {}
    unread = []
    for top, _, files in os.walk(folder):
        for name in files:
            if not name.endswith(".log"):
                continue
            path = os.path.join(top, name)
            seconds = run_seconds(path)
            if seconds is None:
                if is_ngspice_log(path):
                    unread.append(path)
                continue
            runs, total = groups.get(group_of(folder, path), (0, 0.0))
            groups[group_of(folder, path)] = (runs + 1, total + seconds)
    return groups, unread


def is_ngspice_log(path):
    with open(path, errors="replace") as handle:
        return any("ngspice" in line or "Circuit:" in line for line in handle)


def main(reports):
    if not reports:
        print("no sign-off report to read", file=sys.stderr)
        return 1
    status = 0
    everything = 0.0
    for report in reports:
        if not os.path.isfile(report):
            print(f"missing report {report}", file=sys.stderr)
            status = 1
            continue
        with open(report) as handle:
            verdict = json.load(handle).get("verdict")
        groups, unread = report_groups(report)
        print(f"{report}: verdict {verdict}")
        for path in unread:
            print(f"  no run time in {path}, which ended before its rusage line")
        if not groups:
            print("  no ngspice run printed its run time")
            continue
        print("  bench or fault, ngspice runs, seconds")
        for name in sorted(groups):
            runs, total = groups[name]
            print(f"  {name}, {runs}, {total:.0f}")
        subtotal = sum(total for _, total in groups.values())
        print(f"  all runs of this configuration, {subtotal:.0f} s")
        everything += subtotal
    print(f"ngspice run time of every configuration: {everything:.0f} s ({everything / 3600:.2f} h)")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
