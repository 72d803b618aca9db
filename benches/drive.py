"""Decks composed from the project's fixtures, run in ngspice at the corner that signoff sets."""

import os
import re
import subprocess

import measure


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
# the shim prints this as an error but carries on with its own time a few ps ahead
REVERSAL = "time reversal"
FAILURES = re.compile(r"error|out of interval|failed|no such vector|not found|could not", re.IGNORECASE)


def inline(path, seen=()):
    """Text of a project file with its includes expanded and $ROOT replaced."""
    path = os.path.abspath(path)
    if path in seen:
        raise measure.MeasurementError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise measure.MeasurementError(f"no file {path}")
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.replace("$ROOT", ROOT)
            match = INCLUDE.match(line)
            if match and not match.group(1).startswith("/opt/") and "SIGNOFF" not in match.group(1):
                target = match.group(1)
                if not os.path.isabs(target):
                    target = os.path.join(os.path.dirname(path), target)
                lines.append(inline(target, seen + (path,)))
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def compose(title, fixtures, control):
    parts = [title]
    parts.append(f".include {measure.environment('SIGNOFF_HEADER')}")
    parts.append(f".include {measure.environment('SIGNOFF_NETLIST')}")
    parts.append(".options num_threads=1")
    parts.append(".csparam vsup={vdd}")
    parts.append(".csparam vhalf={vdd/2}")
    for fixture in fixtures:
        parts.append(inline(os.path.join(ROOT, fixture)))
    parts.append(control)
    parts.append(".end")
    return "\n".join(parts) + "\n"


def run(name, text):
    """Runs one deck in the bench's folder and returns its log; any ngspice error fails the bench."""
    try:
        return run_once(name, text)
    except StepError:
        # a rare step failure near a switching edge clears with half the time step, tried once
        return run_once(name, text.replace("tran 20p ", "tran 10p "))


class StepError(measure.MeasurementError):
    pass


def run_once(name, text):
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
    if "Timestep too small" in output:
        raise StepError(f"{log}: timestep too small")
    if result.returncode != 0:
        raise measure.MeasurementError(f"ngspice exited {result.returncode} on {deck}")
    for line in output.splitlines():
        # convergence aids that give way to the next one are not failures
        if REVERSAL in line or "stepping" in line.lower():
            continue
        if FAILURES.search(line):
            raise measure.MeasurementError(f"{log}: {line.strip()}")
    return log


def reversals(log):
    """Steps that ngspice took back past the counter's time, which the Icarus shim reports and survives."""
    with open(log) as handle:
        return sum(REVERSAL in line for line in handle)


def code_levels(code, supply):
    return [supply * ((code >> bit) & 1) for bit in (3, 2, 1, 0)]


def search(mode, extra=""):
    """Code nearest 1% (mode 1) or nearest at or below it (mode 0) from free-running rings."""
    control = f".control\nset search_mode = {mode}\n.endc\n" + inline(os.path.join(ROOT, "benches/include/search.sp"))
    log = run("search", compose("kinbeat code search", ["benches/include/core_fixture.sp"], control + extra))
    code = int(measure.log_value(log, "code"))
    offset = measure.log_value(log, "free_offset_pct")
    period = measure.log_value(log, "ref_period")
    return code, offset, period, log


def free_offset(code):
    """Free-running offset of one given code, from the reference alone and the dut alone."""
    control = f"""
.control
save v(dut_tap) v(ref_tap)
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
tran 20p 250n
meas tran ref_t1 when v(ref_tap)=$&vhalf rise=6
meas tran ref_t2 when v(ref_tap)=$&vhalf rise=26
let span = ref_t2 - ref_t1
set ref_span = "$&span"
alter @ven_ref[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_dut[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
foreach bit 3 2 1 0
  let level = vsup*(floor({code}/2^$bit) - 2*floor({code}/2^($bit+1)))
  alter vtrim$bit dc = $&level
end
tran 20p 250n
meas tran dut_t1 when v(dut_tap)=$&vhalf rise=6
meas tran dut_t2 when v(dut_tap)=$&vhalf rise=26
let x = 100*($ref_span/(dut_t2-dut_t1) - 1)
echo "free_offset_pct = $&x"
.endc
"""
    log = run("free", compose("kinbeat free-running offset", ["benches/include/core_fixture.sp"], control))
    return measure.log_value(log, "free_offset_pct")


def coupled(name, code, supply, run_time, saved, extra_fixtures=(), settings="", en_wave=None):
    """One whole-circuit run of the macro and the counter's rtl; d_cosim allows one transient a session."""
    levels = code_levels(code, supply)
    alters = "\n".join(f"alter vpin_trim{bit} dc = {level}" for bit, level in zip((3, 2, 1, 0), levels))
    vectors = " ".join(f"v({node})" for node in saved)
    control = f"""
.control
save {vectors}
{alters}
{settings}
tran 20p {run_time:.6g}
set wr_singlescale
set wr_vecnames
wrdata {name}_waves.txt {vectors}
.endc
"""
    fixtures = ["benches/include/macro_fixture.sp", "benches/include/counter_fixture.sp"] + list(extra_fixtures)
    text = compose(f"kinbeat {name} run", fixtures, control)
    if en_wave:
        text = re.sub(r"^ven en_source 0 .*$", f"ven en_source 0 {en_wave}", text, count=1, flags=re.MULTILINE)
    log = run(name, text)
    print(f"{name}_cosim_reversals = {reversals(log)}")
    folder = measure.environment("SIGNOFF_DIR")
    return measure.read_waves(os.path.join(folder, f"{name}_waves.txt"))
