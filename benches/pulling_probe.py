"""Pulling probe: rings alone and both rings running in the core fixture, with no counter.

A cut replaces one part of the coupling path with an ideal element in every run of the probe, so
the runs are diagnostics of where the rings pull each other and never a figure of the macro.
"""

import argparse
import os
import re

import numpy

import drive
import measure


SETTLE = 200e-9
BEATS = 3
CUTS = {
    "none": [],
    # sampler clocked from an ideal source at about the reference period
    "ideal_sampler_clock": [
        (r"^xsampler vref avss dut_tap ref_tap q sampler$",
         "xsampler vref avss dut_tap ideal_clock q sampler\n"
         "videal_clock ideal_clock avss pulse(0 {vdd} 0 100p 100p {ideal_period/2-100p} {ideal_period})"),
    ],
    # sampler and clock buffer held still, the taps loaded by capacitors of their input size
    "ideal_tap_loads": [
        (r"^xsampler vref avss dut_tap ref_tap q sampler$",
         "xsampler vref avss avss avss q sampler\ncideal_dut_tap dut_tap avss 3f\ncideal_ref_tap ref_tap avss 5f"),
        (r"^xclock vref 0 ref_tap core_clock clock_buffer$",
         "xclock vref 0 0 core_clock clock_buffer\ncideal_clock_in ref_tap 0 2f"),
    ],
    # join open and each rail on an ideal supply
    "ideal_rails": [
        (r"^xheader_dut .*$", "videal_dut vdut 0 {vdd}"),
        (r"^xheader_ref .*$", "videal_ref vref 0 {vdd}"),
        (r"^xjoin .*$", ""),
    ],
    # join open, each ring on its own header
    "open_join": [
        (r"^xjoin .*$", ""),
    ],
    # clock buffer on an ideal supply
    "ideal_clock_supply": [
        (r"^xclock vref 0 ref_tap core_clock clock_buffer$",
         "xclock clock_supply 0 ref_tap core_clock clock_buffer\nvclock_supply clock_supply 0 {vdd}"),
    ],
    # avdd straight from the source, without the pin's 0.5 Ohm
    "ideal_avdd": [
        (r"^ravdd avdd_source avdd 0.5$", "ravdd avdd_source avdd 1m"),
    ],
}


def cut_text(text, cut, ideal_period):
    for pattern, replacement in CUTS[cut]:
        text, found = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
        if found != 1:
            raise measure.MeasurementError(f"cut {cut}: no line matches {pattern}")
    return text.replace("{ideal_period", f"{{{ideal_period:.6g}")


def cut_runs(cut, ideal_period, step):
    """drive.run with the cut and the time step applied to every deck that it runs."""
    original = drive.run

    def run(name, text, latches=True):
        text = cut_text(text, cut, ideal_period).replace("tran 20p ", f"tran {step} ")
        return original(name, text.replace("set tran_step = 20p", f"set tran_step = {step}"), latches)

    drive.run = run


def phase_beats(time, dut, ref, level, start):
    """Whole beats from start, as the times where the dut ring has gained one more period."""
    dut_edges = measure.crossings(time, dut, level, +1)
    ref_edges = measure.crossings(time, ref, level, +1)
    end = min(dut_edges[-1], ref_edges[-1])
    grid = numpy.linspace(start, end, 200001)
    gained = (numpy.interp(grid, dut_edges, numpy.arange(len(dut_edges)))
              - numpy.interp(grid, ref_edges, numpy.arange(len(ref_edges))))
    gained -= gained[0]
    whole = int(numpy.floor(gained[-1]))
    if whole < 1:
        raise measure.MeasurementError("the run holds no whole beat")
    ends = [float(numpy.interp(k, gained, grid)) for k in range(whole + 1)]
    return list(zip(ends[:-1], ends[1:]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cut", choices=sorted(CUTS), default="none")
    parser.add_argument("--ideal-period-ns", type=float, default=5.85)
    parser.add_argument("--step-ps", type=float, default=20)
    options = parser.parse_args()
    supply = float(measure.environment("SIGNOFF_VDD"))
    cut_runs(options.cut, options.ideal_period_ns * 1e-9, f"{options.step_ps:g}p")

    code, offset, ref_period, log = drive.search(1)
    length = SETTLE + (BEATS + 0.5) * ref_period * 100 / abs(offset)
    control = f"""
.control
save v(dut_tap) v(ref_tap) v(vdut) v(vref)
foreach bit 3 2 1 0
  let level = vsup*(floor({code}/2^$bit) - 2*floor({code}/2^($bit+1)))
  alter vtrim$bit dc = $&level
end
set xtrtol=7
tran 20p {length:.6g}
set wr_singlescale
set wr_vecnames
wrdata probe_waves.txt v(dut_tap) v(ref_tap) v(vdut) v(vref)
.endc
"""
    drive.run("probe", drive.compose("kinbeat pulling probe", ["benches/include/core_fixture.sp"], control))
    data = measure.read_waves(os.path.join(measure.environment("SIGNOFF_DIR"), "probe_waves.txt"))
    time = data["time"]
    windows = phase_beats(time, data["dut_tap"], data["ref_tap"], supply / 2, SETTLE)
    coupled, dut_period, coupled_ref_period = measure.coupled_offset(
        time, data["dut_tap"], data["ref_tap"], supply / 2, windows)
    figures = [("step_ps", options.step_ps), ("code", code), ("free_offset_pct", offset)]
    figures += [(name, measure.log_value(log, name)) for name in
                ["own_rail_offset_pct", "own_rail_dut_v", "own_rail_ref_v", "joint_rail_dut_v", "joint_rail_ref_v"]]
    figures += [
        ("coupled_beats", len(windows)),
        ("beat_lengths_periods", numpy.mean([(end - start) / coupled_ref_period for start, end in windows])),
        ("coupled_dut_period_ns", dut_period * 1e9),
        ("coupled_ref_period_ns", coupled_ref_period * 1e9),
        ("coupled_rail_dut_v", measure.mean_over(time, data["vdut"], windows)),
        ("coupled_rail_ref_v", measure.mean_over(time, data["vref"], windows)),
        ("coupled_offset_pct", coupled),
        ("pulling_counts", abs(100 / coupled - 100 / abs(offset))),
        ("pulling_signed_counts", 100 / coupled - 100 / abs(offset)),
    ]
    return figures


if __name__ == "__main__":
    measure.run(main)
