"""Logic bench: the beat counter in Icarus, checked against directed cases and the model's q streams."""

import argparse
import os
import re
import subprocess
import sys


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "rtl", "beat_counter.sv")
BENCH = os.path.join(ROOT, "benches", "rtl", "logic_tb.sv")

# the release in /usr/local/bin matches the libvvp that ngspice loads
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"

LATENCY = 3
POWER_DOWN_STEPS = 4
STREAM_PERIODS = 1500

# offset, jitter in reference periods rms, starting DUT phase, seed
STREAMS = (
    (0.01, 0.0, 0.0, 1),
    (0.01, 0.0, 0.37, 1),
    (0.01, 0.005, 0.8, 2),
    (0.01, 0.02, 0.1, 3),
    (-0.01, 0.01, 0.5, 4),
    (0.004, 0.0, 0.1, 1),
    (-0.004, 0.004, 0.6, 5),
    (0.0039, 0.0, 0.25, 1),
    (0.0065, 0.005, 0.9, 6),
    (0.02, 0.02, 0.45, 7),
    (0.031, 0.0, 0.0, 1),
    (0.032, 0.0, 0.7, 1),
    (0.032, 0.01, 0.3, 8),
    (-0.032, 0.01, 0.55, 9),
    (0.045, 0.01, 0.2, 10),
    (0.06, 0.0, 0.4, 1),
    (-0.06, 0.02, 0.65, 11),
)

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    pass


# stimulus
def levels(start, toggles, cycles):
    """q at each edge from the internal release (edge 0) to edge `cycles`, changing level at each listed edge."""
    stream = []
    level = start
    for cycle in range(cycles + 1):
        level ^= toggles.count(cycle) % 2
        stream.append(level)
    return stream


def rises(edges, last_high, cycles):
    """q low at release, rising at each listed edge and falling halfway to the next, or last_high after the last."""
    toggles = []
    for index, edge in enumerate(edges):
        toggles.append(edge)
        if index + 1 < len(edges):
            toggles.append(edge + (edges[index + 1] - edge) // 2)
        else:
            toggles.append(edge + last_high)
    return levels(0, toggles, cycles)


class Segment:
    """The q stream played from one release of the counter, and the reports expected from it."""

    def __init__(self, origin, stream):
        self.origin = origin
        self.stream = stream
        self.reports = []


class Case:
    """Steps of one clk period each, as (clock, en, stress, q), and reports as (step, count)."""

    def __init__(self, name):
        self.name = name
        self.steps = []
        self.segments = []
        self.clock = 1
        self.en = 0
        self.stress = 0
        self.q = 0

    def hold(self, steps):
        for _ in range(steps):
            self.steps.append((self.clock, self.en, self.stress, self.q))

    def power_down(self, level=0, steps=POWER_DOWN_STEPS):
        self.clock, self.en, self.q = 1, 0, level
        self.hold(steps)

    def release(self, stream):
        # edge 0, the internal release, is the second clk edge after en
        # rises or stress falls
        self.clock, self.en, self.stress, self.q = 1, 1, 0, stream[0]
        self.hold(1)
        segment = Segment(len(self.steps), stream)
        for level in stream:
            self.q = level
            self.hold(1)
        self.segments.append(segment)
        return segment

    def expect(self, edge, count):
        """Report expected LATENCY edges after the edge at which q_sync first shows the new level."""
        self.segments[-1].reports.append((edge + LATENCY, count))

    def raise_stress(self, clocked, stopped):
        # clk runs on for a while, then stops low as the reference ring does
        self.stress = 1
        self.hold(clocked)
        self.clock = 0
        self.hold(stopped)

    def reports(self):
        found = []
        for segment in self.segments:
            found.extend((segment.origin + cycle, count) for cycle, count in segment.reports)
        return found


def directed_cases():
    cases = []

    def new(name, level=0):
        case = Case(name)
        case.power_down(level)
        cases.append(case)
        return case

    # q at reset release
    case = new("q_high_at_release", 1)
    toggles = [30]
    for index in range(5):
        toggles += [80 + 100 * index, 130 + 100 * index]
    case.release(levels(1, toggles, 500))
    for index in range(1, 5):
        case.expect(80 + 100 * index, 100)

    case = new("q_low_at_release")
    case.release(rises([40 + 100 * index for index in range(5)], 50, 500))
    for index in range(1, 5):
        case.expect(40 + 100 * index, 100)

    # hold-off: 15 quiet periods are ignored, 16 and 17 are taken
    case = new("hold_off_15_16_17")
    case.release(levels(0, [50, 90, 105, 145, 161, 201, 218], 500))
    case.expect(161, 111)
    case.expect(218, 57)
    case.expect(218 + 255, 255)

    case = new("release_hold_off_15")
    case.release(rises([15, 120, 220], 50, 300))
    case.expect(220, 100)

    case = new("release_hold_off_16")
    case.release(rises([16, 120, 220], 50, 300))
    case.expect(120, 104)
    case.expect(220, 100)

    # both halves of a 32-period beat just pass the hold-off, a 31-period
    # beat with 15 periods low never does
    case = new("beat_32")
    case.release(levels(0, [toggle for index in range(20) for toggle in (20 + 32 * index, 36 + 32 * index)], 660))
    for index in range(1, 20):
        case.expect(20 + 32 * index, 32)

    case = new("beat_31")
    case.release(levels(0, [toggle for index in range(30) for toggle in (20 + 31 * index, 36 + 31 * index)], 940))
    for index in range(1, 4):
        case.expect(20 + 255 * index, 255)

    case = new("beat_16")
    case.release(levels(0, [toggle for index in range(50) for toggle in (5 + 16 * index, 13 + 16 * index)], 800))
    for index in range(1, 4):
        case.expect(255 * index, 255)

    # 1 1 0 1 0 0 at each falling transition, 0 0 1 0 1 1 at each rising one
    case = new("bubbles_falling")
    toggles = []
    for index in range(5):
        toggles += [40 + 100 * index, 90 + 100 * index, 91 + 100 * index, 92 + 100 * index]
    case.release(levels(0, toggles, 500))
    for index in range(1, 5):
        case.expect(40 + 100 * index, 100)

    case = new("bubbles_rising")
    toggles = []
    for index in range(5):
        toggles += [40 + 100 * index, 41 + 100 * index, 42 + 100 * index, 90 + 100 * index]
    case.release(levels(0, toggles, 500))
    for index in range(1, 5):
        case.expect(40 + 100 * index, 100)

    # saturation
    for level in (0, 1):
        case = new(f"constant_{'high' if level else 'low'}", level)
        case.release([level] * 801)
        for index in range(1, 4):
            case.expect(255 * index, 255)

    # a 286-period beat saturates 255 periods after each taken edge
    case = new("beat_286_early")
    case.release(rises([40 + 286 * index for index in range(4)], 143, 1000))
    for edge in (40, 326, 612):
        case.expect(edge + 255, 255)

    case = new("beat_286_late")
    case.release(rises([270, 556, 842], 143, 1000))
    for edge in (0, 270, 556):
        case.expect(edge + 255, 255)

    case = new("beat_255")
    case.release(rises([40, 295, 550, 650], 50, 700))
    case.expect(295, 255)
    case.expect(550, 255)
    case.expect(650, 100)

    # en dropped mid-count, and again while valid is high
    case = new("en_dropped_mid_count")
    case.release(rises([40, 140, 240, 340], 50, 290))
    case.expect(140, 100)
    case.expect(240, 100)
    case.power_down(1, 6)
    case.release(levels(1, [20, 70, 120, 170, 220, 270], 300))
    case.expect(170, 100)
    case.expect(270, 100)

    case = new("en_dropped_at_report")
    case.release(rises([40, 140, 240], 50, 240 + LATENCY))
    case.expect(140, 100)
    case.expect(240, 100)
    case.power_down(0, 6)
    case.release(rises([70, 170, 270], 50, 300))
    case.expect(170, 100)
    case.expect(270, 100)

    # stress raised mid-count and dropped again: count holds, and after the
    # release the rise at 15 lies in the hold-off and 120 ends the
    # discarded first beat
    case = new("stress_mid_count")
    case.release(rises([40 + 100 * index for index in range(3)], 50, 190))
    case.expect(140, 100)
    case.raise_stress(60, 40)
    case.release(rises([15, 120, 197, 297], 50, 350))
    case.expect(197, 77)
    case.expect(297, 100)

    case = new("stress_at_report")
    case.release(rises([40 + 60 * index for index in range(3)], 30, 100 + LATENCY))
    case.expect(100, 60)
    case.raise_stress(10, 80)
    case.release(rises([30, 90, 150], 30, 200))
    case.expect(90, 60)
    case.expect(150, 60)

    case = new("stress_before_first_count")
    case.release(rises([40, 140], 50, 120))
    case.raise_stress(20, 20)
    case.release(rises([40, 140, 240], 50, 260))
    case.expect(140, 100)
    case.expect(240, 100)

    # en cycled in stress clears count and starts afresh
    case = new("power_down_in_stress")
    case.release(rises([40 + 100 * index for index in range(3)], 50, 200))
    case.expect(140, 100)
    case.raise_stress(10, 10)
    case.power_down(0, 6)
    case.en = 1
    case.hold(10)
    case.release(rises([70, 170, 270], 50, 300))
    case.expect(170, 100)
    case.expect(270, 100)

    return cases


def model_cases(streams=STREAMS, periods=STREAM_PERIODS):
    sys.path.insert(0, ROOT)
    from model.kinbeat import beat_counts, sampled_q

    cases = []
    for offset, jitter, phase, seed in streams:
        stream = sampled_q(offset, periods, phase=phase, jitter=jitter, seed=seed)
        case = Case(f"model_{offset * 100:+.2f}pct_jitter_{jitter:g}_phase_{phase:g}_seed_{seed}")
        case.power_down(stream[0])
        segment = case.release(stream)
        segment.reports = list(beat_counts(stream))
        cases.append(case)
    return cases


def write_inputs(work, cases):
    paths = {name: os.path.join(work, f"{name}.txt") for name in ("cases", "stimulus", "reports")}
    steps = reports = 0
    with open(paths["cases"], "w") as names, open(paths["stimulus"], "w") as stimulus, \
            open(paths["reports"], "w") as expected:
        for case in cases:
            if not case.steps or case.steps[0][1] != 0:
                raise BenchError(f"case {case.name} does not start in power-down")
            names.write(f"{steps} {case.name}\n")
            for clock, en, stress, q in case.steps:
                stimulus.write(f"{clock}{en}{stress}{q}\n")
            for step, count in case.reports():
                if not 0 <= step < len(case.steps) or not 0 < count <= 255:
                    raise BenchError(f"case {case.name}: report {count} at step {step} is out of range")
                expected.write(f"{steps + step} {count}\n")
                reports += 1
            steps += len(case.steps)
    return paths, steps, reports


# simulation
def icarus(command, work):
    if not os.path.isfile(command[0]):
        raise BenchError(f"{command[0]} not found")
    result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"))
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode}:\n{log}")
    return log


def simulate(work, bench, sources, arguments=()):
    image = os.path.join(work, os.path.splitext(os.path.basename(bench))[0] + ".vvp")
    icarus([IVERILOG, "-g2012", "-o", image, *sources, bench], work)
    return icarus([VVP, "-n", image, *arguments], work)


def read_log(log, names):
    """Figures and FAIL lines of a bench log; any other line, or a figure missing or given twice, is an error."""
    figures = {}
    failures = []
    for line in log.splitlines():
        line = line.strip()
        figure = FIGURE.match(line)
        if figure and figure.group(1) in names:
            if figure.group(1) in figures:
                raise BenchError(f"{figure.group(1)} printed twice")
            figures[figure.group(1)] = int(figure.group(2))
        elif line.startswith("FAIL "):
            failures.append(line)
        elif line and not FINISH.match(line):
            raise BenchError(f"unexpected line in the bench log: {line}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the bench log")
    return figures, failures


def run(work, source=SOURCE):
    os.makedirs(work, exist_ok=True)
    cases = directed_cases() + model_cases()
    paths, steps, reports = write_inputs(work, cases)
    arguments = [f"+{name}={path}" for name, path in paths.items()]
    log = simulate(work, BENCH, [source], arguments)
    with open(os.path.join(work, "logic.log"), "w") as handle:
        handle.write(log)

    figures, failures = read_log(log, ("steps", "compared", "failures"))
    if figures["steps"] != steps:
        raise BenchError(f"the bench ran {figures['steps']} of {steps} steps")
    if figures["compared"] != reports:
        raise BenchError(f"the bench compared {figures['compared']} of {reports} reports")
    if len(failures) > figures["failures"]:
        raise BenchError(f"{len(failures)} FAIL lines for {figures['failures']} failures")
    return cases, figures, failures


def work_folder(argument, name):
    if argument:
        return os.path.abspath(argument)
    if os.environ.get("SIGNOFF_DIR"):
        return os.environ["SIGNOFF_DIR"]
    return os.path.join(ROOT, "build", name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="work folder (default $SIGNOFF_DIR, or build/logic)")
    arguments = parser.parse_args()
    work = work_folder(arguments.work, "logic")

    try:
        cases, figures, failures = run(work)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in failures:
        print(line)
    print(f"{len(cases)} cases, {figures['steps']} clk periods in {work}")
    print(f"compared = {figures['compared']}")
    print(f"failures = {figures['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
