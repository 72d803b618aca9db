import importlib.util
import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import beat  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
from model import kinbeat  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stream(toggles, length, level=0):
    """q at each clk edge from release, toggled at the listed edges, as the logic bench drives it."""
    return logic.levels(level, toggles, length - 1)


def rises(edges, last_high, length):
    return logic.rises(edges, last_high, length - 1)


# counter rules, with the RTL testbench's cases and its latency of three cycles

def test_clean_beat_reports_three_cycles_after_each_taken_edge():
    q = rises([40 + 100 * index for index in range(5)], 50, 501)
    assert kinbeat.beat_counts(q) == [(143, 100), (243, 100), (343, 100), (443, 100)]


def test_hold_off_of_16_periods():
    q = stream([50, 90, 105, 145, 161, 201, 218], 501)
    assert kinbeat.beat_counts(q) == [(164, 111), (221, 57), (476, 255)]


def test_first_edge_inside_the_release_hold_off_is_not_taken():
    assert kinbeat.beat_counts(rises([15, 120, 220], 50, 301)) == [(223, 100)]
    assert kinbeat.beat_counts(rises([16, 120, 220], 50, 301)) == [(123, 104), (223, 100)]


def test_bubbles_at_the_falling_transition_are_held_off():
    toggles = []
    for index in range(5):
        toggles += [40 + 100 * index, 90 + 100 * index, 91 + 100 * index, 92 + 100 * index]
    assert [count for _, count in kinbeat.beat_counts(stream(toggles, 501))] == [100] * 4


def test_constant_q_saturates_every_255_periods():
    for level in (0, 1):
        assert kinbeat.beat_counts([level] * 801) == [(258, 255), (513, 255), (768, 255)]


def test_beat_longer_than_255_reads_saturated_and_restarts_on_the_next_edge():
    q = rises([40 + 286 * index for index in range(4)], 143, 1001)
    assert kinbeat.beat_counts(q) == [(298, 255), (584, 255), (870, 255)]


def test_taken_edge_at_255_periods_wins_over_saturation():
    assert kinbeat.beat_counts(rises([255, 355], 50, 401)) == [(358, 100)]
    assert kinbeat.beat_counts(rises([256, 356], 50, 401)) == [(258, 255), (359, 100)]
    assert kinbeat.beat_counts(rises([40, 295, 550, 650], 50, 701)) == [(298, 255), (553, 255), (653, 100)]
    assert kinbeat.beat_counts(rises([40, 296, 552, 652], 50, 701)) == [(298, 255), (554, 255), (655, 100)]


def test_level_at_the_release_edge_is_not_seen():
    # a fall at edge 1 would hold off the rise at 16
    q = stream([1, 16, 66, 116, 166], 301, level=1)
    assert kinbeat.beat_counts(q) == [(119, 100)]


def test_reports_past_the_stream_are_dropped():
    assert kinbeat.beat_counts(rises([40, 140], 50, 143)) == []
    assert kinbeat.beat_counts(rises([40, 140], 50, 144)) == [(143, 100)]
    assert kinbeat.beat_counts([]) == kinbeat.beat_counts([0] * 258) == []


# sampler stream

def test_clean_one_percent_stream_counts_100():
    q = kinbeat.sampled_q(0.01, 600)
    assert q[:50] == [1] * 50 and q[50:100] == [0] * 50 and q[100] == 1
    assert kinbeat.beat_counts(q) == [(203, 100), (303, 100), (403, 100), (503, 100)]


def test_slower_dut_reads_the_same_count_and_keeps_its_sign():
    assert kinbeat.counts(-0.01, 3) == [100, 100, 100]
    assert kinbeat.counts(-0.02, 3) == kinbeat.counts(0.02, 3) == [50, 50, 50]
    assert kinbeat.frequency_offset(99e6, 100e6) == pytest.approx(-0.01)
    assert kinbeat.offset_from_periods(0.99e-8, 1e-8) == pytest.approx(1 / 0.99 - 1)


def test_small_offsets_saturate():
    assert kinbeat.counts(0.002, 2) == [255, 255]
    assert kinbeat.counts(0.0, 2) == [255, 255]
    assert kinbeat.counts(0.0035, 2) == [255, 255]
    assert kinbeat.counts(0.004, 2) == [250, 250]


def test_beat_under_twice_the_hold_off_takes_no_edge():
    assert kinbeat.counts(0.034, 2) == [255, 255]
    assert kinbeat.counts(0.03125, 2) == [32, 32]


def test_fractional_beat_quantises_to_the_neighbouring_counts():
    for phase in numpy.linspace(0, 0.95, 20):
        found = kinbeat.counts(1 / 100.25, 8, phase=phase)
        assert set(found) <= {100, 101}
        assert numpy.mean(found) == pytest.approx(100.25, abs=0.13)


def test_jitter_is_seeded_and_sized():
    assert kinbeat.sampled_q(0.01, 2000, jitter=0.01, seed=3) == kinbeat.sampled_q(0.01, 2000, jitter=0.01, seed=3)
    assert kinbeat.sampled_q(0.01, 2000, jitter=0.01, seed=3) != kinbeat.sampled_q(0.01, 2000, jitter=0.01, seed=4)
    assert kinbeat.sampled_q(0.01, 2000, jitter=0.0) == kinbeat.sampled_q(0.01, 2000)
    spread = [numpy.std(kinbeat.counts(0.01, 6, jitter=0.002, seed=seed)) for seed in range(5)]
    assert 0 < max(spread)


# trim

def test_steps_are_taken_from_each_code_to_the_next():
    offsets = [0.02, 0.0175, 0.015, 0.0120]
    assert kinbeat.trim_steps(offsets) == pytest.approx([0.0025, 0.0025, 0.003])
    assert kinbeat.trim_steps(offsets[::-1]) == pytest.approx([-0.003, -0.0025, -0.0025])


def test_nearest_code_in_both_orders():
    assert kinbeat.nearest_code([0.0125, 0.0104, 0.0081]) == 1
    assert kinbeat.nearest_code([0.0081, 0.0104, 0.0125]) == 1
    assert kinbeat.nearest_code([0.0125, 0.0092, 0.0070]) == 1


def test_known_load_adds_one_time_to_every_period():
    periods = [4.0e-9, 4.01e-9, 4.02e-9]
    loaded = kinbeat.load_offsets(periods, 4.05e-9, 4.021e-9, 1)
    assert loaded == pytest.approx([4.05 / 4.011 - 1, 4.05 / 4.021 - 1, 4.05 / 4.031 - 1])


def test_count_only_trim_refuses_a_slower_dut():
    # code 2 reads exactly 100 but sits 1% slow, and the load lowers its count
    offsets = [0.0150, 0.0125, -0.0100, -0.0125]
    loaded = [x - 0.0025 for x in offsets]
    assert kinbeat.count_only_trim(offsets, loaded) == 1
    assert kinbeat.count_only_trim(offsets[::-1], loaded[::-1]) == 2


def test_count_only_trim_refuses_saturated_codes():
    offsets = [0.003, 0.001, -0.001]
    assert kinbeat.count_only_trim(offsets, [x - 0.0025 for x in offsets]) is None


def test_mismatch_parts_are_seeded_and_shift_every_code_alike():
    offsets = [0.012, 0.01]
    first = kinbeat.mismatch_parts(offsets, offsets, 0.0037, 30, seed=1)
    assert first == kinbeat.mismatch_parts(offsets, offsets, 0.0037, 30, seed=1)
    shifts = [part[0][0] - 0.012 for part in first]
    assert all(part[0][1] - 0.01 == pytest.approx(shift) for part, shift in zip(first, shifts))
    assert 0.002 < numpy.std(shifts) < 0.006


def test_trim_procedure_figures_on_a_known_bank():
    bench = load_bench()
    offsets = [0.026 - 0.0025 * code for code in range(16)]
    loaded = [x - 0.0025 for x in offsets]
    figures = dict(bench.trim_procedure(offsets, loaded, 0.0))
    assert figures["trim_procedure_parts"] == 30
    assert figures["trim_procedure_trimmed"] == 30
    assert figures["trim_procedure_slower_dut"] == 0
    assert 0.85 <= figures["trim_procedure_worst_low_pct"] <= figures["trim_procedure_worst_high_pct"] <= 1.15


# noise and jitter

def white_stage(frequency, level=1e-24, conductance=1e-3, capacitance=20e-15, corner=0.0):
    current = level * (1 + corner / frequency)
    transfer = 1 / (conductance ** 2 + (2 * math.pi * frequency * capacitance) ** 2)
    return current, current * transfer


def test_white_noise_gives_its_own_level():
    frequency = numpy.logspace(5, 10.3, 107)
    current, voltage = white_stage(frequency)
    assert kinbeat.effective_density(frequency, current, voltage, 2e6) == pytest.approx(1e-24, rel=1e-3)


def test_flicker_raises_the_level_by_its_share_of_the_band():
    frequency = numpy.logspace(5, 10.3, 107)
    current, voltage = white_stage(frequency, conductance=1e-3, capacitance=1e-18, corner=1e8)
    expected = 1e-24 * (1 + 1e8 * math.log(1e10 / 2e6) / (1e10 - 2e6))
    assert kinbeat.effective_density(frequency, current, voltage, 2e6) == pytest.approx(expected, rel=2e-3)


def test_node_noise_of_a_single_pole():
    frequency = numpy.logspace(5, 12, 141)
    current, voltage = white_stage(frequency)
    expected = math.sqrt(1e-24 / (4 * 1e-3 * 20e-15))
    assert kinbeat.node_noise(frequency, voltage, 1e5, 1e12) == pytest.approx(expected, rel=0.02)


def test_garbled_spectra_are_refused():
    frequency = numpy.logspace(5, 10.3, 20)
    current, voltage = white_stage(frequency)
    with pytest.raises(ValueError):
        kinbeat.effective_density(frequency, current, voltage, 1e4)
    with pytest.raises(ValueError):
        kinbeat.effective_density(frequency[::-1], current, voltage, 2e6)
    broken = voltage.copy()
    broken[5] = numpy.nan
    with pytest.raises(ValueError):
        kinbeat.effective_density(frequency, current, broken, 2e6)
    with pytest.raises(ValueError):
        kinbeat.node_noise(frequency, -voltage, 2e6)


def test_jitter_accumulates_over_a_beat():
    ring = kinbeat.period_jitter(1e-3, 1e10, 2e-4, 2e9)
    assert ring == pytest.approx(math.sqrt(2 * (10 * 1e-26 + 1e-26)))
    assert kinbeat.pair_jitter(1e-13, 5e-9) == pytest.approx(math.sqrt(2) * 2e-5)
    assert kinbeat.beat_jitter(1e-4, 0.01) == pytest.approx(0.1)
    assert kinbeat.beat_jitter(1e-4, -0.01) == pytest.approx(0.1)
    assert kinbeat.thermal_density(1e-3, 27, 1.0) == pytest.approx(4 * 1.380649e-23 * 300.15 * 1e-3)


def test_beat_bench_refuses_noise_far_from_thermal():
    frequency = numpy.logspace(5, 10.3, 107)
    gm = 1e-3
    thermal = kinbeat.thermal_density(gm, 27, beat.GAMMA)
    current, voltage = white_stage(frequency, level=1.5 * thermal)
    density, ratio = beat.checked_density("light", (frequency, current, voltage, gm), 2e6, 27)
    assert ratio == pytest.approx(1.5, rel=1e-3)
    for factor in (3.5, 0.25):
        current, voltage = white_stage(frequency, level=factor * thermal)
        with pytest.raises(measure.MeasurementError):
            beat.checked_density("light", (frequency, current, voltage, gm), 2e6, 27)
    with pytest.raises(measure.MeasurementError):
        beat.checked_density("light", (frequency, current, voltage, float("nan")), 2e6, 27)


def test_spectra_file_must_be_whole(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency inoise_spectrum onoise_spectrum\n 1e5 2e-12 4e-8\n 1e6 1e-12 3e-8\n")
    frequency, current, voltage = beat.read_spectra(str(good))
    assert list(frequency) == [1e5, 1e6]
    assert current[0] == pytest.approx(4e-24) and voltage[1] == pytest.approx(9e-16)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency inoise_spectrum onoise_spectrum\n 1e5 2e-12 x\n")
    with pytest.raises(measure.MeasurementError):
        beat.read_spectra(str(garbled))
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" frequency onoise_spectrum\n 1e5 2e-12\n")
    with pytest.raises(measure.MeasurementError):
        beat.read_spectra(str(wrong))
    with pytest.raises(measure.MeasurementError):
        beat.read_spectra(str(tmp_path / "missing.txt"))


def test_trap_moves_the_count_between_two_levels():
    found = kinbeat.trap_counts(0.01, 0.0005, 2.5e-3, 405e-3, 2.0, seed=2)
    assert len(found) == 100000
    assert set(found) <= {100, 101, 105, 106}
    slow = numpy.isin(found, [105, 106])
    assert 0 < slow.sum() < len(found)
    assert numpy.array_equal(found, kinbeat.trap_counts(0.01, 0.0005, 2.5e-3, 405e-3, 2.0, seed=2))
