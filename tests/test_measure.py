import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import count  # noqa: E402
import measure  # noqa: E402


def square(time, period, delay=0.0, high=1.8, edge=100e-12):
    """Trapezoidal clock with real edges."""
    phase = numpy.mod(time - delay, period) / period
    rise = edge / period
    value = numpy.where(phase < 0.5, 1.0, 0.0)
    value = numpy.where(phase < rise, phase / rise, value)
    fall = (phase >= 0.5) & (phase < 0.5 + rise)
    value = numpy.where(fall, 1 - (phase - 0.5) / rise, value)
    return high * value


def test_crossings_known_times_and_directions():
    time = numpy.linspace(0, 10e-9, 10001)
    clock = square(time, 2e-9)
    rising = measure.crossings(time, clock, 0.9, +1)
    falling = measure.crossings(time, clock, 0.9, -1)
    assert numpy.allclose(rising[:3], [0.05e-9, 2.05e-9, 4.05e-9], atol=2e-12)
    assert numpy.allclose(falling[:3], [1.05e-9, 3.05e-9, 5.05e-9], atol=2e-12)


def test_period_catches_a_factor_of_two():
    time = numpy.linspace(0, 200e-9, 200001)
    assert measure.period(time, square(time, 4e-9), 0.9) == pytest.approx(4e-9, rel=1e-4)
    assert measure.period(time, square(time, 8e-9), 0.9) == pytest.approx(8e-9, rel=1e-4)


def beat_q(clock_period, beat, periods, bubbles=()):
    """q sampled on each clock period: high for the first half of every beat, with bubbles flipped."""
    levels = [1 if (k % beat) < beat // 2 else 0 for k in range(periods)]
    for k in bubbles:
        levels[k] = 1 - levels[k]
    time = numpy.arange(0, periods * clock_period, clock_period / 50)
    index = numpy.minimum((time / clock_period).astype(int), periods - 1)
    return time, 1.8 * numpy.array(levels, dtype=float)[index]


def test_taken_edges_ignore_bubbles_at_either_transition():
    period = 4e-9
    # bubbles after the rise at 100 and after the fall at 150
    time, q = beat_q(period, 100, 420, bubbles=(102, 151, 153))
    taken = measure.taken_edges(time, q, 0.9, period, release=-100 * period)
    assert numpy.allclose(taken, [100 * period, 200 * period, 300 * period, 400 * period], atol=period / 10)


def test_taken_edges_keep_the_hold_off():
    period = 4e-9
    # a rise 15 periods after a fall is not taken, 16 is
    levels = [0] * 10 + [1] * 10 + [0] * 15 + [1] * 10 + [0] * 16 + [1] * 10
    time = numpy.arange(0, len(levels) * period, period / 50)
    q = 1.8 * numpy.array(levels, dtype=float)[numpy.minimum((time / period).astype(int), len(levels) - 1)]
    taken = measure.taken_edges(time, q, 0.9, period, release=-100 * period)
    assert numpy.allclose(taken, [10 * period, 61 * period], atol=period / 10)


def pulses(time, starts, width, high=1.8):
    value = numpy.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = high
    return value


def test_reports_read_the_count_in_each_pulse():
    time = numpy.linspace(0, 100e-9, 100001)
    starts = [20e-9, 60e-9]
    data = {"time": time, "valid": pulses(time, starts, 4e-9)}
    values = [100, 37]
    for bit in range(8):
        data[f"c{bit}"] = numpy.where(time < 40e-9, 1.8 * ((values[0] >> bit) & 1), 1.8 * ((values[1] >> bit) & 1))
    found = measure.reports(data, 0.9)
    assert [count for _, count in found] == [100, 37]
    assert found[0][0] == pytest.approx(20e-9, abs=2e-12)
    del data["c7"]
    with pytest.raises(measure.MeasurementError):
        measure.reports(data, 0.9)


def test_load_shift_at_the_quantisation_corners():
    # 1.143% and 0.857% give 87.5 and 116.7 counts, 1.0% and 0.75% give 100 and 133.3
    free, measured, error = measure.load_shift(1.143, 0.857, [87, 88], [117, 117])
    assert free == pytest.approx(0.286)
    assert error < 0.01
    free, measured, error = measure.load_shift(1.0, 0.75, [100, 100], [133, 133])
    assert measured == pytest.approx(100 / 100 - 100 / 133)
    assert error < 0.01
    # settings swapped: the shift turns negative, so its row fails
    free, measured, error = measure.load_shift(0.75, 1.0, [133, 133], [100, 100])
    assert free < 0 and measured < 0


def test_load_shift_refuses_saturated_or_missing_counts():
    with pytest.raises(measure.MeasurementError):
        measure.load_shift(1.0, 0.75, [255, 100], [133, 133])
    with pytest.raises(measure.MeasurementError):
        measure.load_shift(1.0, 0.75, [], [133])


def test_window_offsets_sign_and_size():
    time = numpy.linspace(0, 400e-9, 400001)
    ref = square(time, 4e-9)
    dut = square(time, 4e-9 / 1.01)
    offsets = measure.window_offsets(time, dut, ref, 0.9, 10e-9, 390e-9)
    assert numpy.allclose(offsets, 1.0, atol=0.01)
    swapped = measure.window_offsets(time, ref, dut, 0.9, 10e-9, 390e-9)
    assert numpy.allclose(swapped, -100 / 101, atol=0.01)


def test_worst_error_in_both_orders():
    assert measure.worst_error([99, 103], 100.4) == pytest.approx(2.6)
    assert measure.worst_error([103, 99], 100.4) == pytest.approx(2.6)
    with pytest.raises(measure.MeasurementError):
        measure.worst_error([], 100)


def test_counts_around_a_step():
    found = [(1.0, 100), (2.0, 100), (3.0, 101), (4.0, 102)]
    assert measure.counts_around(found, 2.5, 0.1) == (100, 102)
    with pytest.raises(measure.MeasurementError):
        measure.counts_around(found, 3.9, 0.1)


def test_count_figures_on_a_known_wake(tmp_path):
    period = 4e-9
    release = 20e-9
    periods = 360
    time = numpy.arange(0, release + periods * period, period / 40)
    data = {"time": time}
    data["en"] = numpy.where(time > release, 1.8, 0.0)
    data["ref_clk"] = square(time, period, delay=release)
    # q changes a third of a period after the clock, as the sampler's does
    local = numpy.maximum(time - release - period / 3, 0)
    k = (local / period).astype(int)
    # first rise 30 periods after release, then a beat of 100 periods
    data["q"] = numpy.where((k >= 30) & (((k - 30) % 100) < 50), 1.8, 0.0)
    latency = 3 * period
    report = release + 230 * period + latency
    data["valid"] = pulses(time, [report, report + 100 * period], period)
    for bit in range(8):
        data[f"c{bit}"] = numpy.where(time > report - period, 1.8 * ((100 >> bit) & 1), 0.0)
    figures = dict(count.count_figures(data, 1.0, 1.8, 1.8))
    assert figures["count_1"] == 100
    assert figures["ref_clk_edges"] == 100
    assert figures["error_counts"] == pytest.approx(0.0)
    assert figures["time_us"] == pytest.approx((100 * period + latency - period / 3) * 1e6, rel=1e-3)
    assert figures["valid_us"] == pytest.approx((230 * period + latency) * 1e6, rel=1e-3)
    figures = dict(count.count_figures(data, 0.5, 1.8, 1.8))
    assert figures["error_counts"] == pytest.approx(100.0)


def test_read_waves_refuses_missing_empty_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_waves(str(tmp_path / "missing.txt"))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasurementError):
        measure.read_waves(str(empty))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(q)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_waves(str(garbled))
    good = tmp_path / "good.txt"
    good.write_text(" time v(q) v(valid)\n0 0 0\n1e-9 1.8 0\n")
    waves = measure.read_waves(str(good))
    assert list(waves["q"]) == [0, 1.8]


def test_log_value_takes_the_last_and_refuses_a_missing_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code = 7\nfree_offset_pct = 1.02\ncode = 8\n")
    assert measure.log_value(str(log), "code") == 8
    with pytest.raises(measure.MeasurementError):
        measure.log_value(str(log), "offset")


def stress_trace(rail_late=0.03, report_during=False, count_after=97):
    """A stress pulse from 1 to 2 us, the reference rail falling through it, and valid counts around it."""
    time = numpy.linspace(0, 4e-6, 400001)
    data = {"time": time}
    data["stress"] = numpy.where((time > 1e-6) & (time < 2e-6), 1.8, 0.0)
    # 1.8 V until the stress, then 0.2 V over its first half and rail_late over its second half
    rail = numpy.where(time < 1e-6, 1.8, numpy.where(time < 1.5e-6, 0.2, rail_late))
    data["xmacro.vref"] = numpy.where(time > 2e-6, 1.8, rail)
    starts = [0.5e-6, 3.1e-6] + ([1.7e-6] if report_during else [])
    data["valid"] = pulses(time, starts, 4e-9)
    for bit in range(8):
        level = numpy.where(time < 3e-6, 1.8 * ((100 >> bit) & 1), 1.8 * ((count_after >> bit) & 1))
        data[f"c{bit}"] = level
    return data


def test_stress_figures_known_trace():
    figures = dict(count.stress_figures(stress_trace(), 1.0, 1.8, 1.8))
    assert figures["stress_us"] == pytest.approx(1.0, rel=1e-3)
    # only the last half of the stress counts, so the 0.2 V of its first half is not seen
    assert figures["stress_rail_mv"] == pytest.approx(30, rel=1e-3)
    assert figures["count_after_stress"] == 97
    assert figures["stress_valid_us"] == pytest.approx(1.1, rel=1e-3)
    assert figures["stress_error_counts"] == pytest.approx(3.0)
    # half the offset doubles the beat ratio
    figures = dict(count.stress_figures(stress_trace(count_after=200), 0.5, 1.8, 1.8))
    assert figures["stress_error_counts"] == pytest.approx(0.0)


def test_stress_figures_take_the_rail_magnitude():
    figures = dict(count.stress_figures(stress_trace(rail_late=-0.06), 1.0, 1.8, 1.8))
    assert figures["stress_rail_mv"] == pytest.approx(60, rel=1e-3)


def test_stress_figures_refuse_a_count_in_stress_or_no_stress():
    with pytest.raises(measure.MeasurementError):
        count.stress_figures(stress_trace(report_during=True), 1.0, 1.8, 1.8)
    data = stress_trace()
    data["stress"] = numpy.zeros_like(data["time"])
    with pytest.raises(measure.MeasurementError):
        count.stress_figures(data, 1.0, 1.8, 1.8)
    data = stress_trace()
    data["valid"] = numpy.where(data["time"] < 2e-6, data["valid"], 0.0)
    with pytest.raises(measure.MeasurementError):
        count.stress_figures(data, 1.0, 1.8, 1.8)


def test_coupled_offset_known_periods_and_sign():
    time = numpy.linspace(0, 1.2e-6, 1200001)
    dut = square(time, 4.0e-9, delay=0.3e-9)
    ref = square(time, 4.04e-9, delay=1.1e-9)
    windows = [(100e-9, 500e-9), (600e-9, 1000e-9)]
    offset, dut_period, ref_period = measure.coupled_offset(time, dut, ref, 0.9, windows)
    assert offset == pytest.approx(1.0, abs=1e-3)
    assert dut_period == pytest.approx(4.0e-9, rel=1e-5)
    assert ref_period == pytest.approx(4.04e-9, rel=1e-5)
    offset, _, _ = measure.coupled_offset(time, ref, dut, 0.9, windows)
    assert offset == pytest.approx(100 * (4.0 / 4.04 - 1), abs=1e-3)


def test_coupled_offset_catches_a_factor_of_two():
    time = numpy.linspace(0, 1.2e-6, 1200001)
    dut = square(time, 2.0e-9)
    ref = square(time, 4.04e-9)
    offset, dut_period, _ = measure.coupled_offset(time, dut, ref, 0.9, [(100e-9, 1000e-9)])
    assert dut_period == pytest.approx(2.0e-9, rel=1e-5)
    assert offset == pytest.approx(102.0, abs=1e-2)


def test_coupled_offset_refuses_bad_windows():
    time = numpy.linspace(0, 1.2e-6, 120001)
    dut = square(time, 4.0e-9)
    ref = square(time, 4.04e-9)
    with pytest.raises(measure.MeasurementError):
        measure.coupled_offset(time, dut, ref, 0.9, [])
    with pytest.raises(measure.MeasurementError):
        measure.coupled_offset(time, dut, ref, 0.9, [(500e-9, 100e-9)])
    with pytest.raises(measure.MeasurementError):
        measure.coupled_offset(time, dut, ref, 0.9, [(100e-9, 1.5e-6)])
    with pytest.raises(measure.MeasurementError):
        measure.coupled_offset(time, dut, numpy.zeros_like(time), 0.9, [(100e-9, 500e-9)])


def test_mean_over_uneven_samples():
    time = numpy.array([0.0, 1.0, 1.5, 4.0, 10.0])
    value = 2.0 * time
    assert measure.mean_over(time, value, [(1.0, 4.0)]) == pytest.approx(5.0)
    assert measure.mean_over(time, value, [(0.0, 2.0), (8.0, 10.0)]) == pytest.approx(10.0)
    with pytest.raises(measure.MeasurementError):
        measure.mean_over(time, value, [])


def pulling_trace(dut_period=4.0e-9, ref_period=4.04e-9):
    """Taps running through the stress unchanged, q rising every 101 reference periods, one stress pulse.

    A first rising edge of q 25 periods after the wake is no beat edge, and a valid pulse with the
    count 101 follows every taken edge after the first of each stretch by three periods.
    """
    time = numpy.linspace(0, 2.5e-6, 2500001)
    data = {"time": time}
    data["en"] = numpy.where(time > 10e-9, 1.8, 0.0)
    data["stress"] = numpy.where((time > 1.0e-6) & (time < 1.3e-6), 1.8, 0.0)
    data["ref_clk"] = square(time, ref_period)
    data["xmacro.dut_tap"] = square(time, dut_period)
    data["xmacro.ref_tap"] = square(time, ref_period)
    data["xmacro.vdut"] = numpy.full_like(time, 1.6)
    data["xmacro.vref"] = numpy.full_like(time, 1.5)
    beat = 101 * ref_period
    q = numpy.where(numpy.mod(time - 250e-9, beat) < beat / 2, 1.8, 0.0)
    q[time < 10e-9 + 25 * ref_period] = 0.0
    q[(time >= 10e-9 + 25 * ref_period) & (time < 170e-9)] = 1.8
    q[(time >= 170e-9) & (time < 250e-9)] = 0.0
    data["q"] = q
    taken_wake = [250e-9 + k * beat for k in range(2)]
    taken_stress = [250e-9 + k * beat for k in range(3, 6)]
    starts = [t + 3 * ref_period for t in taken_wake[1:] + taken_stress[1:]]
    data["valid"] = pulses(time, starts, ref_period)
    for bit in range(8):
        data[f"c{bit}"] = numpy.full_like(time, 1.8 * ((101 >> bit) & 1))
    return data


def test_pulling_figures_known_offsets():
    figures = dict(count.pulling_figures(pulling_trace(), 1.0, 1.8, 1.8))
    assert figures["coupled_beats"] == 3
    assert figures["coupled_offset_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["pulling_counts"] == pytest.approx(0.0, abs=0.02)
    assert figures["coupled_rail_dut_v"] == pytest.approx(1.6)
    assert figures["coupled_rail_ref_v"] == pytest.approx(1.5)
    # a free-running offset of 0.99% predicts 101.01 counts
    figures = dict(count.pulling_figures(pulling_trace(), 0.99, 1.8, 1.8))
    assert figures["pulling_counts"] == pytest.approx(1.01, abs=0.02)
    figures = dict(count.pulling_figures(pulling_trace(), 1.01, 1.8, 1.8))
    assert figures["pulling_counts"] == pytest.approx(0.99, abs=0.02)


def test_counted_beats_skip_the_edge_before_the_first_beat():
    windows = count.counted_beats(pulling_trace(), 1.8, 1.8)
    beat = 101 * 4.04e-9
    assert len(windows) == 3
    for start, end in windows:
        assert end - start == pytest.approx(beat, rel=1e-3)
    assert windows[0][0] == pytest.approx(250e-9, abs=1e-10)


def test_pulling_figures_refuse_a_run_with_no_count():
    data = pulling_trace()
    data["valid"] = numpy.zeros_like(data["time"])
    with pytest.raises(measure.MeasurementError):
        count.pulling_figures(data, 1.0, 1.8, 1.8)
