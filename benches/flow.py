"""Flow bench: the beat counter through the kit's OpenROAD flow, timed again at each corner on its own."""

import argparse
import decimal
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CORNERS = ("slow", "fast")
CORES = 2
CLOCK = "clk"
ROUTE_KEY = "detailedroute__route__drc_errors"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
FLOW_SLACK_KEYS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

# The flow times both corners in one session, which takes pin capacitances from the Liberty
# read first, so its fast-corner hold slack was seen up to 11 ps off a session with the fast
# Liberty alone. A larger gap means the two read different results.
FLOW_AGREEMENT_NS = 0.025

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def number(text, what):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise FlowError(f"{what}: '{text}' is not a number")
    return decimal.Decimal(text)


# timing report
def corner_slacks(text, corners=CORNERS):
    """Worst setup (max) and hold (min) slack in ns of each corner, from its section headed 'Corner: NAME'."""
    sections = {}
    corner = None
    for line in text.splitlines():
        header = re.match(r"Corner:\s*(\S*)\s*$", line)
        if header:
            corner = header.group(1)
            if corner in sections:
                raise FlowError(f"corner {corner} has two sections")
            sections[corner] = {}
            continue
        slack = re.match(r"worst slack (max|min)\b(.*)$", line)
        if slack:
            check = slack.group(1)
            if corner is None:
                raise FlowError(f"worst slack {check} stands before any corner section")
            if check in sections[corner]:
                raise FlowError(f"corner {corner} has two worst slack {check} lines")
            sections[corner][check] = number(slack.group(2), f"corner {corner} worst slack {check}")

    slacks = {}
    for corner in corners:
        if corner not in sections:
            raise FlowError(f"no section for corner {corner}")
        for check in ("max", "min"):
            if check not in sections[corner]:
                raise FlowError(f"corner {corner} has no worst slack {check}")
        slacks[corner] = sections[corner]
    return slacks


def worst_slacks(slacks):
    setup = min(slacks[corner]["max"] for corner in slacks)
    hold = min(slacks[corner]["min"] for corner in slacks)
    return setup, hold


# route and constraints
def route_violations(report):
    data = read_json(report)
    if ROUTE_KEY not in data:
        raise FlowError(f"{report} has no {ROUTE_KEY}")
    value = data[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{report}: {ROUTE_KEY} is '{value}', not a count")
    return value


def flow_slacks(report):
    data = read_json(report)
    slacks = {}
    for name, key in FLOW_SLACK_KEYS.items():
        if key not in data:
            raise FlowError(f"{report} has no {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{report}: {key} is '{value}', not a slack")
        slacks[name] = decimal.Decimal(str(value))
    return slacks


def sdc_lines(text, command):
    lines = []
    pending = ""
    for line in text.splitlines():
        line = pending + line.strip()
        if line.endswith("\\"):
            pending = line[:-1] + " "
            continue
        pending = ""
        if line.split(maxsplit=1)[:1] == [command]:
            lines.append(line)
    return lines


def clock_period(text, clock=CLOCK):
    clocks = sdc_lines(text, "create_clock")
    if len(clocks) != 1:
        raise FlowError(f"the constraints create {len(clocks)} clocks, not one")
    name = re.search(r"-name\s+(\S+)", clocks[0])
    period = re.search(r"-period\s+(\S+)", clocks[0])
    if not name or name.group(1).strip("{}") != clock:
        raise FlowError(f"the constraints create no clock named {clock}: {clocks[0]}")
    if not period:
        raise FlowError(f"clock {clock} has no period: {clocks[0]}")
    return number(period.group(1), f"clock {clock} period")


def derate_percent(text):
    """The smaller of the early and late derates, in percent."""
    factors = {}
    for line in sdc_lines(text, "set_timing_derate"):
        match = re.fullmatch(r"set_timing_derate\s+-(early|late)\s+(\S+)", line)
        if not match:
            raise FlowError(f"derate line not understood: {line}")
        if match.group(1) in factors:
            raise FlowError(f"two {match.group(1)} derates")
        factors[match.group(1)] = number(match.group(2), f"{match.group(1)} derate")
    for side in ("early", "late"):
        if side not in factors:
            raise FlowError(f"the constraints set no {side} derate")
    return min((1 - factors["early"]) * 100, (factors["late"] - 1) * 100)


def figures(folders):
    """Figures from the reports of a finished flow, and the flow's own worst slacks beside them."""
    slacks = corner_slacks(read_text(os.path.join(folders["work"], "corner_timing.rpt")))
    setup, hold = worst_slacks(slacks)
    constraints = read_text(os.path.join(folders["RESULTS_DIR"], "6_final.sdc"))
    found = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(os.path.join(folders["LOG_DIR"], "5_2_route.json")),
        "period_ns": clock_period(constraints),
        "derate_pct": derate_percent(constraints),
    }
    return found, slacks, flow_slacks(os.path.join(folders["LOG_DIR"], "6_report.json"))


def check_agreement(found, flow):
    for name, figure in (("setup", "setup_slack_ns"), ("hold", "hold_slack_ns")):
        if abs(found[figure] - flow[name]) > decimal.Decimal(str(FLOW_AGREEMENT_NS)):
            raise FlowError(f"worst {name} slack {found[figure]} ns from the corners alone is "
                            f"more than {FLOW_AGREEMENT_NS} ns off the flow's own {flow[name]} ns")


# running the flow
def make(work, *arguments, log=None):
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    command = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *arguments]
    if log is None:
        return subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    with open(log, "w") as handle:
        return subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, stdout=handle,
                              stderr=subprocess.STDOUT)


def flow_variables(work, names):
    result = make(work, "-s", *[f"print-{name}" for name in names])
    if result.returncode != 0:
        raise FlowError(f"the flow's settings could not be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if name not in values:
            raise FlowError(f"the flow does not say what {name} is")
    return values


def tail(path, lines=25):
    with open(path, errors="replace") as handle:
        return "".join(handle.readlines()[-lines:])


def clear_work(work):
    """Remove the flow's folders and this bench's files from an earlier run, and nothing else."""
    os.makedirs(work, exist_ok=True)
    own_files = {"flow.log", "corner_timing.rpt"} | {f"timing_{corner}.tcl" for corner in CORNERS}
    for name in os.listdir(work):
        path = os.path.join(work, name)
        if os.path.islink(path):
            continue
        if name in FLOW_FOLDERS and os.path.isdir(path):
            shutil.rmtree(path)
        elif name in own_files and os.path.isfile(path):
            os.remove(path)


def run_flow(work):
    clear_work(work)

    names = ["DESIGN_NAME", "CORNERS", "RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    folders = flow_variables(work, names)
    if tuple(folders["CORNERS"].split()) != CORNERS:
        raise FlowError(f"the flow's corners are '{folders['CORNERS']}', not {' '.join(CORNERS)}")
    folders["work"] = work

    log = os.path.join(work, "flow.log")
    start = time.monotonic()
    result = make(work, log=log)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (make returned {result.returncode}); the end of {log}:\n{tail(log)}")
    return folders, seconds


def time_corners(folders):
    """Time the routed counter with one corner's Liberty at a time into corner_timing.rpt."""
    results = folders["RESULTS_DIR"]
    report = os.path.join(folders["work"], "corner_timing.rpt")
    with open(report, "w") as handle:
        for corner in CORNERS:
            libraries = folders[f"{corner.upper()}_LIB_FILES"].split()
            if not libraries:
                raise FlowError(f"corner {corner} has no Liberty file")
            script = os.path.join(folders["work"], f"timing_{corner}.tcl")
            with open(script, "w") as tcl:
                for library in libraries:
                    tcl.write(f"read_liberty {library}\n")
                tcl.write(f"read_verilog {results}/6_final.v\n"
                          f"link_design {folders['DESIGN_NAME']}\n"
                          f"read_sdc {results}/6_final.sdc\n"
                          f"read_spef {results}/6_final.spef\n"
                          "report_worst_slack -max -digits 6\n"
                          "report_worst_slack -min -digits 6\n")
            result = subprocess.run(["sta", "-no_init", "-exit", script], stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True)
            if result.returncode != 0:
                raise FlowError(f"OpenSTA failed at corner {corner}:\n{result.stdout}{result.stderr}")
            handle.write(f"Corner: {corner}\n{result.stdout}{result.stderr}\n")


def slack_text(value):
    # round toward the failing side so that a small miss never prints as zero
    return f"{math.floor(value * 10000) / 10000:.4f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="work folder (default $SIGNOFF_DIR/flow, or build/flow)")
    arguments = parser.parse_args()
    if arguments.work:
        work = os.path.abspath(arguments.work)
        build = os.path.join(ROOT, "build")
        if work == build or os.path.commonpath([work, build]) != build:
            print(f"error: work folder {work} is not a folder inside {build}", file=sys.stderr)
            return 1
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.environ["SIGNOFF_DIR"], "flow")
    else:
        work = os.path.join(ROOT, "build", "flow")

    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        for tool in ("make", "sta"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the path")
        folders, seconds = run_flow(work)
        time_corners(folders)
        found, slacks, flow = figures(folders)
        check_agreement(found, flow)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"flow finished in {seconds:.0f} s on {CORES} cores in {work}")
    for corner in CORNERS:
        print(f"corner {corner}: worst setup slack {slacks[corner]['max']} ns, worst hold slack {slacks[corner]['min']} ns")
    print(f"flow's own worst over both corners: setup {flow['setup']} ns, hold {flow['hold']} ns")
    print(f"setup_slack_ns = {slack_text(found['setup_slack_ns'])}")
    print(f"hold_slack_ns = {slack_text(found['hold_slack_ns'])}")
    print(f"route_violations = {found['route_violations']}")
    print(f"period_ns = {found['period_ns'].normalize():f}")
    print(f"derate_pct = {found['derate_pct'].normalize():f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
