import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "beat_counter.sv"
BENCH = ROOT / "tests" / "rtl" / "beat_counter_tb.sv"
WRAPPER = ROOT / "benches" / "include" / "counter.sp"
BRIDGE_DECK = ROOT / "tests" / "cases" / "counter_bridge.sp"

DIRECTED_CASES = 25
CLOCK_PERIOD_NS = 1e9 / 245e6
BEAT_PERIODS = 100
# first report: the second taken edge at clk edge 131, plus three cycles
FIRST_REPORT_EDGE = 134
# first report after stress: release at clk edge 542, the second taken
# edge after it at clk edge 731, plus three cycles
STRESS_REPORT_EDGE = 734


def icarus(name):
    # the release in /usr/local/bin matches the libvvp that ngspice loads
    path = Path("/usr/local/bin") / name
    if not path.exists():
        pytest.fail(f"{path} not found")
    return str(path)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run(command, cwd, timeout):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                            timeout=timeout, env=dict(os.environ, TMPDIR="/tmp"))
    return result, result.stdout + result.stderr


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\b", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_directed_bench(tmp_path):
    image = tmp_path / "beat_counter_tb.vvp"
    result, log = run([icarus("iverilog"), "-g2012", "-o", str(image), str(SOURCE), str(BENCH)],
                      tmp_path, 120)
    assert result.returncode == 0, log

    result, log = run([icarus("vvp"), "-n", str(image)], tmp_path, 300)
    assert result.returncode == 0, log
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert len(summary) == 1, f"no single summary line in:\n{log}"
    passed, failed = (int(value) for value in summary[0])
    assert (passed, failed) == (DIRECTED_CASES, 0), log


def test_synthesis():
    script = "read_slang rtl/beat_counter.sv; synth -top beat_counter -flatten; check -assert; stat"
    result, log = run([tool("yosys"), "-p", script], ROOT, 300)
    assert result.returncode == 0, log[-4000:]
    assert "ERROR" not in log, log[-4000:]

    # ABC's own notes are not Yosys warnings
    warnings = [line for line in log.splitlines() if line.startswith("Warning:")]
    assert not warnings, "\n".join(warnings)

    cells = re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", log, re.MULTILINE)
    assert cells, "no cell table in the stat output"
    names = {name for _, name in cells}
    latches = [name for name in names if "LATCH" in name.upper() or name.startswith("$_SR")]
    assert not latches, f"latches: {latches}"
    assert any(name.startswith("$_DFF") for name in names), f"no flip-flops: {names}"


@pytest.fixture(scope="module")
def shadow_root(tmp_path_factory):
    # a copy of the project paths that the deck names, with $ROOT resolved
    root = tmp_path_factory.mktemp("root")
    result, log = run(["make", "-C", str(ROOT), "-f", "rtl/rtl.mk", "rtl",
                       f"RTL_BUILD={root / 'build' / 'rtl'}"], ROOT, 120)
    assert result.returncode == 0, log
    assert (root / "build" / "rtl" / "beat_counter.vvp").exists(), log

    text = WRAPPER.read_text()
    assert "$ROOT/build/rtl/beat_counter.vvp" in text
    include = root / "benches" / "include" / "counter.sp"
    include.parent.mkdir(parents=True)
    include.write_text(text.replace("$ROOT", str(root)))
    return root


@pytest.mark.parametrize("dvdd", ["1.6", "1.95"])
def test_bridge(shadow_root, tmp_path, dvdd):
    text = BRIDGE_DECK.read_text()
    assert "\n.param dvdd=1.6\n" in text
    assert "$ROOT/benches/include/counter.sp" in text
    text = text.replace("\n.param dvdd=1.6\n", f"\n.param dvdd={dvdd}\n")
    deck = tmp_path / "counter_bridge.sp"
    deck.write_text(text.replace("$ROOT", str(shadow_root)))

    result, log = run([tool("ngspice"), "-b", str(deck)], tmp_path, 600)
    assert result.returncode == 0, log[-4000:]
    assert "mismatched" not in log and "Error" not in log, log[-4000:]

    values = figures(log)
    for index in range(1, 6):
        name = f"count_{index}"
        assert name in values, f"{name} missing:\n{log[-4000:]}"
        assert values[name] == pytest.approx(BEAT_PERIODS, abs=1e-3), name

    period = BEAT_PERIODS * CLOCK_PERIOD_NS
    assert values["report_period_ns"] == pytest.approx(period, rel=1e-3)
    assert values["valid_width_ns"] == pytest.approx(CLOCK_PERIOD_NS, rel=0.05)

    # bridges and source edges add about 0.1 ns
    lag = values["first_report_ns"] - FIRST_REPORT_EDGE * CLOCK_PERIOD_NS
    assert 0 < lag < 0.3, f"first report {lag:.3f} ns after its clk edge"

    assert values["stress_valid_max"] < 0.1 * float(dvdd)
    assert values["stress_word_min"] == pytest.approx(BEAT_PERIODS, abs=1e-3)
    assert values["stress_word_max"] == pytest.approx(BEAT_PERIODS, abs=1e-3)
    lag = values["stress_report_ns"] - STRESS_REPORT_EDGE * CLOCK_PERIOD_NS
    assert 0 < lag < 0.3, f"first report after stress {lag:.3f} ns after its clk edge"
