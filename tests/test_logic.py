import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import logic  # noqa: E402
import reset  # noqa: E402
from model.kinbeat import beat_counts  # noqa: E402


CASES = os.path.join(ROOT, "tests", "cases")
PATCH = os.path.join(ROOT, "tests", "faults", "hold_off.patch")
NAMES = ("steps", "compared", "failures")

PLANNED = (
    "q_high_at_release", "q_low_at_release", "hold_off_15_16_17", "beat_16", "bubbles_falling",
    "bubbles_rising", "constant_high", "constant_low", "beat_286_early", "beat_286_late",
    "en_dropped_mid_count", "stress_mid_count",
)


def log_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def directed():
    return logic.directed_cases()


# stimulus
def test_levels_toggle_at_the_listed_edges():
    assert logic.levels(0, [2, 4], 5) == [0, 0, 1, 1, 0, 0]
    assert logic.levels(1, [0, 9], 3) == [0, 0, 0, 0]


def test_rises_fall_halfway():
    assert logic.rises([2, 6], 1, 8) == [0, 0, 1, 1, 0, 0, 1, 0, 0]


def test_release_places_edge_zero_two_steps_after_en():
    case = logic.Case("known")
    case.power_down(1, 2)
    segment = case.release([1, 0, 1])
    case.expect(0, 9)
    assert case.steps == [(1, 0, 0, 1), (1, 0, 0, 1), (1, 1, 0, 1), (1, 1, 0, 1), (1, 1, 0, 0), (1, 1, 0, 1)]
    assert segment.origin == 3
    assert case.reports() == [(3 + logic.LATENCY, 9)]


def test_stress_stops_the_clock():
    case = logic.Case("known")
    case.power_down()
    case.release([0, 0])
    case.raise_stress(1, 2)
    assert case.steps[-3:] == [(1, 1, 1, 0), (0, 1, 1, 0), (0, 1, 1, 0)]


def test_every_planned_case_is_there(directed):
    names = [case.name for case in directed]
    assert len(names) == len(set(names))
    assert set(PLANNED) <= set(names)


def test_directed_reports_agree_with_the_model(directed):
    # the hand-written reports of every release, against the model's own rules
    for case in directed:
        for segment in case.segments:
            assert segment.reports == beat_counts(segment.stream), case.name


def test_model_streams_give_reports():
    cases = logic.model_cases(logic.STREAMS[:2], 600)
    assert all(case.reports() for case in cases)


def test_every_case_starts_in_power_down(tmp_path):
    case = logic.Case("no_reset")
    case.en = 1
    case.hold(3)
    with pytest.raises(logic.BenchError, match="power-down"):
        logic.write_inputs(str(tmp_path), [case])


def test_inputs_as_written(tmp_path):
    first = logic.Case("first")
    first.power_down()
    segment = first.release([0, 1])
    segment.reports = [(1, 7)]
    second = logic.Case("second")
    second.power_down(1, 1)
    paths, steps, reports = logic.write_inputs(str(tmp_path), [first, second])
    assert (steps, reports) == (8, 1)
    assert open(paths["cases"]).read() == "0 first\n7 second\n"
    assert open(paths["reports"]).read() == "6 7\n"
    assert open(paths["stimulus"]).read().split() == ["1000"] * 4 + ["1100", "1100", "1101", "1001"]


# bench log
def test_log_figures_and_failures():
    figures, failures = logic.read_log(log_case("logic_log.txt"), NAMES)
    assert figures == {"steps": 38657, "compared": 349, "failures": 2}
    assert len(failures) == 2


@pytest.mark.parametrize("name, message", [
    ("logic_log_unexpected_line.txt", "unexpected line"),
    ("logic_log_failures_twice.txt", "twice"),
    ("logic_log_no_compared.txt", "no compared"),
    ("logic_log_negative.txt", "unexpected line"),
])
def test_log_refused(name, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.read_log(log_case(name), NAMES)


def bench_inputs(tmp_path, stimulus, reports=""):
    files = {"cases": "0 only\n", "stimulus": stimulus, "reports": reports}
    for name, text in files.items():
        (tmp_path / f"{name}.txt").write_text(text)
    return [f"+{name}={tmp_path / name}.txt" for name in files]


@pytest.mark.parametrize("stimulus, reports", [
    ("1000\n1100\n11x0\n", ""),
    ("1000\n110\n", ""),
    ("1000\n1100 1\n", ""),
    ("1000\n1100\n", "1 100\n0 100\n"),
    ("1000\n1100\n", "5 100\n"),
])
def test_bench_refuses_bad_inputs(tmp_path, stimulus, reports):
    with pytest.raises(logic.BenchError, match="vvp exited"):
        logic.simulate(str(tmp_path), logic.BENCH, [logic.SOURCE], bench_inputs(tmp_path, stimulus, reports))


# whole benches
def test_logic_bench(tmp_path):
    cases, figures, failures = logic.run(str(tmp_path))
    assert figures["failures"] == 0, "\n".join(failures)
    assert figures["compared"] == sum(len(case.reports()) for case in cases)
    assert figures["compared"] > 100


def test_hold_off_fault(tmp_path):
    with open(PATCH) as handle:
        assert "deliberate test bug" in handle.readline()
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch not found on PATH")
    (tmp_path / "rtl").mkdir()
    shutil.copy(logic.SOURCE, tmp_path / "rtl")
    with open(PATCH) as handle:
        result = subprocess.run([tool, "-p1"], stdin=handle, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    work = tmp_path / "work"
    _, figures, failures = logic.run(str(work), str(tmp_path / "rtl" / "beat_counter.sv"))
    assert figures["failures"] > 0
    assert any("hold_off_15_16_17" in line for line in failures)


def test_reset_bench(tmp_path):
    figures, failures = reset.run(str(tmp_path))
    assert figures["unknown_outputs"] == 0, "\n".join(failures)
    assert figures["checked_outputs"] == reset.OUTPUT_BITS * (figures["cycles"] + 1)
    assert figures["reports"] > 0


def test_reset_bench_sees_an_unreset_count(tmp_path):
    with open(logic.SOURCE) as handle:
        text = handle.read()
    clear = "if (!en)           count <= 8'd0;"
    assert clear in text
    source = tmp_path / "beat_counter.sv"
    source.write_text(text.replace(clear, "if (1'b0)          count <= 8'd0;"))
    figures, failures = reset.run(str(tmp_path / "work"), str(source))
    assert figures["unknown_outputs"] > 0
    assert failures
