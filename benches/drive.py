"""Decks composed from the project's fixtures, run in ngspice at the corner that signoff sets."""

import os
import re
import subprocess
import sys

import measure


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COUNTER_IMAGE = os.path.join(ROOT, "build", "rtl", "beat_counter.vvp")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
# the shim prints this as an error but carries on with its own time a few ps ahead
REVERSAL = "time reversal"
FAILURES = re.compile(r"error|out of interval|failed|no such vector|not found|could not", re.IGNORECASE)
# aids that gave way to the next one; a failed source stepping falls back to a transient
# operating point, which leaves the sampler's latches anywhere, so it is not passed over
PASSED_OVER = re.compile(r"gmin stepping failed", re.IGNORECASE)
FALLBACK = "Transient op started"
STEP_FAILURE = "Timestep too small"
RING_PFETS = [f"xp{stage}" for stage in range(1, 11)] + ["xpa1", "xpa2", "xbp1", "xbp2"]


class MeasurementError(measure.MeasurementError):
    pass


class StepError(MeasurementError):
    pass


def inline(path, seen=()):
    """Text of a project file with its includes expanded and $ROOT replaced.

    A file whose subcircuits all come with the sign-off netlist, such as the core once its layout
    is extracted, is left out, so the deck holds one definition of each.
    """
    path = os.path.abspath(path)
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise MeasurementError(f"no file {path}")
    with open(path) as handle:
        text = handle.read()
    defined = subcircuits(text)
    if defined and defined <= netlist_subcircuits():
        return f"* {os.path.relpath(path, ROOT)} comes with the sign-off netlist"
    return inline_text(text, os.path.dirname(path), seen + (path,))


def subcircuits(text):
    return {match.lower() for match in SUBCIRCUIT.findall(text)}


def netlist_subcircuits():
    """Subcircuits that signoff supplies to the bench, as a set of names."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return set()
    if not os.path.isfile(path):
        raise MeasurementError(f"no netlist {path}")
    with open(path) as handle:
        return subcircuits(handle.read())


def inline_text(text, folder=ROOT, seen=()):
    """Deck text with its project includes expanded and $ROOT replaced; kit and signoff files stay."""
    lines = []
    for line in text.splitlines():
        line = line.replace("$ROOT", ROOT)
        match = INCLUDE.match(line)
        if match and not match.group(1).startswith("/opt/") and "SIGNOFF" not in match.group(1):
            target = match.group(1)
            if not os.path.isabs(target):
                target = os.path.join(folder, target)
            lines.append(inline(target, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(title, fixtures, control):
    parts = [title]
    parts.append(f".include {measure.environment('SIGNOFF_HEADER')}")
    parts.append(f".include {measure.environment('SIGNOFF_NETLIST')}")
    parts.append(".options num_threads=1")
    parts.append(".csparam vsup={vdd}")
    parts.append(".csparam vhalf={vdd/2}")
    parts.append(".csparam dhalf={dvdd/2}")
    for fixture in fixtures:
        parts.append(inline(os.path.join(ROOT, fixture)))
    parts.append(control)
    parts.append(".control\nrusage totalcputime\n.endc")
    parts.append(".end")
    return "\n".join(parts) + "\n"


def run(name, text, latches=True):
    """Runs one deck in the bench's folder and returns its log; any ngspice error fails the bench.

    A step failure near a switching edge is tried once more at half the time step. The log of the
    failed attempt is kept beside the deck, and NAME_retries says how many attempts were repeated.
    """
    folder = measure.environment("SIGNOFF_DIR")
    retries = 0
    try:
        log = run_once(name, text, latches)
    except StepError as failure:
        retries = 1
        os.replace(os.path.join(folder, f"{name}.log"), os.path.join(folder, f"{name}.attempt1.log"))
        print(f"{name}: first attempt failed ({failure}), retried at half the time step", file=sys.stderr)
        log = run_once(name, halve_steps(text), latches)
    print(f"{name}_retries = {retries}")
    return log


def halve_steps(text):
    """The deck with every largest time step halved, for a retry after a step failure."""
    text = re.sub(r"^(\s*tran )([0-9.]+)p ", lambda match: f"{match.group(1)}{float(match.group(2)) / 2:g}p ",
                  text, flags=re.MULTILINE)
    text = re.sub(r"^(\s*set tran_step = )([0-9.]+)p$", lambda match: f"{match.group(1)}{float(match.group(2)) / 2:g}p",
                  text, flags=re.MULTILINE)
    return re.sub(r"^(\s*set step_periods = )([0-9]+)$", lambda match: f"{match.group(1)}{int(match.group(2)) * 2}",
                  text, flags=re.MULTILINE)


def run_once(name, text, latches):
    folder = measure.environment("SIGNOFF_DIR")
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log) as handle:
        output = handle.read()
    if STEP_FAILURE in output:
        raise StepError(f"{log}: timestep too small")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited {result.returncode} on {deck}")
    if latches and FALLBACK in output:
        raise MeasurementError(f"{log}: the operating point fell back to a transient one")
    for line in output.splitlines():
        if REVERSAL in line or PASSED_OVER.search(line):
            continue
        if FAILURES.search(line):
            raise MeasurementError(f"{log}: {line.strip()}")
    return log


def reversals(log):
    """Steps that ngspice took back past the counter's time, which the Icarus shim reports and survives."""
    with open(log) as handle:
        return sum(REVERSAL in line for line in handle)


def code_levels(code, supply):
    return [supply * ((code >> bit) & 1) for bit in (3, 2, 1, 0)]


def pfet_shift(ring, shift_mv):
    """Control lines that raise the threshold magnitude of every pfet of one ring instance.

    The kit's inner instance already carries a corner delvto, so the shift is added to it rather
    than written over it. The lines must come before the first transient of the session.
    """
    lines = []
    for device in RING_PFETS:
        parameter = f"@m.{ring}.{device}.msky130_fd_pr__pfet_01v8[delvto]"
        lines.append(f"let shifted = {parameter} - {shift_mv * 1e-3:.6g}")
        lines.append(f"alter {parameter} = $&shifted")
    return "\n".join(lines) + "\n"


def search(mode, extra="", fixed_code=None, settings="", joint_rails=True, step_periods=0):
    """Code nearest 1% (mode 1) or nearest at or below it (mode 0) from free-running rings.

    With joint_rails the offset at the chosen code comes from each ring alone on the rail that both
    rings draw in measure mode, as the coupled runs have it. A step_periods above 0 runs those two
    runs at a largest time step of the reference period over step_periods, where that is under 20 ps.
    """
    fixed = -1 if fixed_code is None else fixed_code
    control = (f".control\nset search_mode = {mode}\nset fixed_code = {fixed}\n"
               f"set joint_rails = {int(joint_rails)}\nset tran_step = 20p\nset step_periods = {step_periods}\n"
               f"{settings}.endc\n"
               + inline(os.path.join(ROOT, "benches/include/search.sp")))
    log = run("search", compose("kinbeat code search", ["benches/include/core_fixture.sp"], control + extra))
    code = int(measure.log_value(log, "code"))
    offset = measure.log_value(log, "free_offset_pct")
    period = measure.log_value(log, "ref_period")
    return code, offset, period, log


def pwl(points):
    return "[ " + " ".join(f"{value}" for point in points for value in point) + " ]"


def step_at(source, before, after, delay="1n", edge="100p"):
    """Control lines that move a pwl source from one level to another just after the paused time."""
    return (f"let step_start = time[length(time)-1] + {delay}\n"
            f"let step_end = step_start + {edge}\n"
            f"alter @{source}[pwl] = [ 0 {before} $&step_start {before} $&step_end {after} 1 {after} ]\n")


def pulse_at(source, low, high, width, delay="1n", edge="100p"):
    """Control lines that hold a pwl source high for a while, starting just after the paused time."""
    return (f"let pulse_start = time[length(time)-1] + {delay}\n"
            f"let pulse_top = pulse_start + {edge}\n"
            f"let pulse_end = pulse_start + {width}\n"
            f"let pulse_bottom = pulse_end + {edge}\n"
            f"alter @{source}[pwl] = [ 0 {low} $&pulse_start {low} $&pulse_top {high} "
            f"$&pulse_end {high} $&pulse_bottom {low} 1 {low} ]\n")


def coupled(name, code, supply, reports, limit, saved, at_report=None, extra_fixtures=(), settings="",
            en_wave=None, step=20e-12):
    """One whole-circuit run of the macro and the counter's rtl, paused at each valid pulse.

    The run stops once the falling edge of the last pulse it needs is in. at_report maps a report
    number to control lines run when that pulse has ended, such as a pin change. d_cosim allows one
    transient a session, so the run is resumed rather than restarted.
    """
    if not os.path.isfile(COUNTER_IMAGE):
        raise MeasurementError(f"the counter's image {COUNTER_IMAGE} is missing; run make first")
    at_report = at_report or {}
    levels = code_levels(code, supply)
    alters = "\n".join(f"alter vpin_trim{bit} dc = {level}" for bit, level in zip((3, 2, 1, 0), levels))
    vectors = " ".join(f"v({node})" for node in saved)
    # the counter's xspice devices would cut trtol from 7 to 1, and the rings-alone runs that
    # give the free-running offsets keep 7, so the coupled runs are held at 7 as well
    lines = [f"save {vectors}", "set xtrtol=7", alters, settings, "stop when v(valid) > $&dhalf",
             f"tran {step * 1e12:.4g}p {limit:.6g}"]
    for report in range(1, reports + 1):
        if report > 1:
            lines += ["delete all", "stop when v(valid) > $&dhalf", "resume"]
        lines += ["delete all", "stop when v(valid) < $&dhalf", "resume"]
        lines.append(at_report.get(report, ""))
    lines += ["delete all", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_waves.txt {vectors}"]
    control = ".control\n" + "\n".join(line for line in lines if line) + "\n.endc\n"
    fixtures = ["benches/include/macro_fixture.sp", "benches/include/counter_fixture.sp"] + list(extra_fixtures)
    text = compose(f"kinbeat {name} run", fixtures, control)
    if en_wave:
        text = re.sub(r"^ven en_source 0 .*$", f"ven en_source 0 {en_wave}", text, count=1, flags=re.MULTILINE)
    log = run(name, text)
    print(f"{name}_cosim_reversals = {reversals(log)}")
    folder = measure.environment("SIGNOFF_DIR")
    data = measure.read_waves(os.path.join(folder, f"{name}_waves.txt"))
    found = measure.reports(data, float(measure.environment("SIGNOFF_DVDD")) / 2)
    if len(found) < reports:
        raise MeasurementError(f"{name}: {len(found)} valid counts in {limit * 1e6:.3g} us, {reports} expected")
    return data, found
