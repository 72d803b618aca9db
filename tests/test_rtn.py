import importlib.util
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import rtn, telegraph  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STEP = telegraph.SAMPLE_STEP


def short_trace(tau_capture=2.5e-3, tau_emission=10e-3, duration=10, seed=3, step=STEP):
    return telegraph.trace(duration, 0.01, 5e-4, tau_capture, tau_emission, seed, step)


def write(path, time, counts, header="time_us,count"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for moment, count in zip(time, counts):
            handle.write(f"{round(moment * 1e6)},{count}\n")
    return str(path)


def refused_rule(time, counts, duration=None):
    with pytest.raises(rtn.Refused) as error:
        rtn.estimate(time, counts, len(time) * STEP if duration is None else duration)
    return error.value.rule


# model
def test_counts_follow_the_offset():
    generator = numpy.random.default_rng(1)
    assert set(telegraph.counts(numpy.full(1000, 0.01), generator)) == {100}
    fraction = telegraph.counts(numpy.full(20000, 1 / 105.3), generator)
    assert set(fraction) == {105, 106}
    assert numpy.mean(fraction) == pytest.approx(105.3, abs=0.02)
    assert list(telegraph.counts(numpy.array([0.0, 0.002, 0.1, -0.01]), generator)) == [255, 255, 17, 100]


def test_trap_occupancy_and_level():
    time, counts = short_trace(tau_capture=10e-3, tau_emission=30e-3, duration=20)
    assert numpy.all(numpy.diff(time) == pytest.approx(STEP))
    captured = counts > 102
    assert numpy.mean(captured) == pytest.approx(0.75, abs=0.05)
    assert numpy.mean(counts[captured]) == pytest.approx(1 / (1.01 * (1 - 5e-4) - 1), abs=0.02)
    assert set(counts[~captured]) == {100}


def test_same_seed_same_trace():
    assert numpy.array_equal(short_trace(seed=5)[1], short_trace(seed=5)[1])
    assert not numpy.array_equal(short_trace(seed=5)[1], short_trace(seed=6)[1])


# recovery
def test_trap_recovered(tmp_path):
    time, counts = short_trace()
    trap = rtn.estimate_file(write(tmp_path / "trace.csv", time, counts), 10)
    assert trap.amplitude == pytest.approx(5e-4, rel=0.01)
    assert trap.tau_capture == pytest.approx(2.5e-3, rel=0.12)
    assert trap.tau_emission == pytest.approx(10e-3, rel=0.12)
    assert trap.free_count == pytest.approx(100)
    assert trap.captured_count == pytest.approx(105.32, abs=0.02)


def test_exchanged_time_constants_reported_exchanged():
    trap = rtn.estimate(*short_trace(tau_capture=10e-3, tau_emission=2.5e-3), 10)
    assert trap.tau_capture == pytest.approx(10e-3, rel=0.12)
    assert trap.tau_emission == pytest.approx(2.5e-3, rel=0.12)


def test_larger_trap_amplitude():
    time, counts = telegraph.trace(10, 0.01, 2e-3, 2.5e-3, 10e-3, 3)
    assert rtn.estimate(time, counts, 10).amplitude == pytest.approx(2e-3, rel=0.01)


def test_sampling_correction_at_ten_samples():
    # the mean dwells of this trace read both time constants 7 to 8% long
    trap = rtn.estimate(*short_trace(tau_capture=240e-6, tau_emission=300e-6, duration=4, seed=4), 4)
    assert trap.tau_capture == pytest.approx(240e-6, rel=0.03)
    assert trap.tau_emission == pytest.approx(300e-6, rel=0.03)


def test_reversed_counts_read_the_same():
    # a stationary two-state Markov trace is its own time reversal, so no rule can refuse this
    time, counts = short_trace()
    forward = rtn.estimate(time, counts, 10)
    backward = rtn.estimate(time, counts[::-1], 10)
    assert backward.tau_capture == pytest.approx(forward.tau_capture, rel=1e-9)
    assert backward.tau_emission == pytest.approx(forward.tau_emission, rel=1e-9)
    assert backward.amplitude == pytest.approx(forward.amplitude, rel=1e-9)


# sampling time
@pytest.mark.parametrize("step", [2 * STEP, STEP / 2])
def test_factor_of_two_in_sampling_caught(step):
    time, counts = short_trace(step=step, duration=1)
    assert refused_rule(time, counts, 1) == "time step"


def test_one_late_sample_caught():
    time, counts = short_trace()
    time[1000:] += 1e-6
    assert refused_rule(time, counts) == "time step"


# refusals, one rule each
def test_missing_file(tmp_path):
    with pytest.raises(rtn.Refused) as error:
        rtn.estimate_file(str(tmp_path / "nothing.csv"), 10)
    assert error.value.rule == "missing"


@pytest.mark.parametrize("text", ["", "\n\n", "# comment only\n", "time_us,count\n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "empty.csv"
    path.write_text(text)
    with pytest.raises(rtn.Refused) as error:
        rtn.estimate_file(str(path), 10)
    assert error.value.rule == "empty"


@pytest.mark.parametrize("text", ["time,count\n0,100\n", "time_us,count\n0,100\n20,100,3\n",
                                  "time_us,count\n0,100\n20,lost\n"])
def test_unparsed_file(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(rtn.Refused) as error:
        rtn.estimate_file(str(path), 10)
    assert error.value.rule == "unparsed"


def test_much_shorter_than_asked():
    time, counts = short_trace(duration=1)
    assert refused_rule(time, counts, 10) == "length"
    assert rtn.estimate(time, counts, 1.1).tau_capture > 0


@pytest.mark.parametrize("bad", [numpy.nan, 100.5, 16, 256, numpy.inf])
def test_counts_outside_the_counter(bad):
    time, counts = short_trace()
    counts = counts.astype(float)
    counts[2000] = bad
    assert refused_rule(time, counts) == "counts"


def test_constant_trace():
    time, _ = short_trace()
    assert refused_rule(time, numpy.full(len(time), 105)) == "levels"


def test_levels_within_their_spread():
    time, counts = short_trace()
    noise = numpy.random.default_rng(2).normal(0, 1.5, len(counts))
    assert refused_rule(time, numpy.clip(numpy.round(counts + noise), 17, 255)) == "levels"


def test_no_whole_dwell():
    time = numpy.arange(5000) * STEP
    counts = numpy.where(numpy.arange(5000) < 2500, 100, 105)
    assert refused_rule(time, counts) == "time constant"


def test_shuffled_trace():
    time, counts = short_trace()
    assert refused_rule(time, numpy.random.default_rng(1).permutation(counts)) == "time constant"


def test_time_constant_under_ten_samples():
    time, counts = short_trace(tau_capture=100e-6, tau_emission=400e-6, duration=2)
    assert refused_rule(time, counts, 2) == "time constant"


def test_periodic_dwells_not_exponential():
    index = numpy.arange(30000)
    counts = numpy.where((index // 150) % 2 == 0, 100, 105)
    assert refused_rule(index * STEP, counts) == "exponential"


# committed cases
def test_clean_case_accepted():
    trap = rtn.estimate_file(os.path.join(CASES, "rtn_clean.csv"), 0.3)
    assert trap.amplitude == pytest.approx(5e-4, rel=0.05)


@pytest.mark.parametrize("name, rule", [
    ("rtn_shuffled.csv", "time constant"),
    ("rtn_reversed.csv", "time step"),
    ("rtn_sampled_200us.csv", "time step"),
    ("rtn_truncated.csv", "length"),
    ("rtn_nan.csv", "counts"),
    ("rtn_constant.csv", "levels"),
    ("rtn_missing.csv", "missing"),
    ("rtn_empty.csv", "empty"),
])
def test_garbled_case_refused(name, rule):
    with pytest.raises(rtn.Refused) as error:
        rtn.estimate_file(os.path.join(CASES, name), 0.3)
    assert error.value.rule == rule


# spread over seeds, as the records run prints it
def test_spread_over_seeds():
    # the bench's file is loaded by its path, since its name is the model's estimator's too
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    spec = importlib.util.spec_from_file_location("rtn_bench", os.path.join(ROOT, "benches", "rtn.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    figures = dict(bench.spread(2))
    assert figures["spread_traces"] == 2 and figures["spread_refused"] == 0
    for name in ("amplitude", "tau_capture", "tau_emission"):
        assert abs(figures[f"{name}_error_mean_pct"]) <= figures[f"{name}_error_worst_pct"]
        assert figures[f"{name}_error_sigma_pct"] >= 0
        assert figures[f"{name}_missed"] in (0, 1, 2)
    assert figures["amplitude_error_worst_pct"] < 1
