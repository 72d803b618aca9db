"""Model bench: block runs at the corner set the model's parameters, and at typical the model's count
is compared with the count of one whole-circuit run."""

import concurrent.futures
import os
import sys

import beat
import drive
import measure

sys.path.insert(0, drive.ROOT)

from model import kinbeat  # noqa: E402


SAVED = ["en", "q", "ref_clk", "valid"] + [f"c{bit}" for bit in range(8)]
CODES = 16
LOAD_CODE = 8
# the coupled run and the rings-alone runs share one largest step, so their period errors cancel
STEP_PERIODS = 300
# sigma of the DUT less reference offset at code 1000 over 30 mismatch samples at ss_cold, rings
# alone, which read 0.34 to 0.37% on the extracted core; the larger value is taken at both slow corners
MISMATCH_SIGMA = 0.0037
MISMATCH_PARTS = 30
MISMATCH_SEED = 1
WINDOW = (0.008, 0.012)


def block_runs(all_codes=True):
    """Rings-alone periods at every code and with the known load, and the reference ring's slews."""
    light_net = "xcore." + beat.ring_net("ref", "s1")
    settings = (f".control\nset light_net = {light_net}\nset heavy_net = xcore.ref_n0\n"
                f"set step_periods = {STEP_PERIODS}\nset all_codes = {int(all_codes)}\n.endc\n")
    control = settings + drive.inline(os.path.join(drive.ROOT, "benches/include/model_codes.sp"))
    log = drive.run("codes", drive.compose("kinbeat model block runs", ["benches/include/core_fixture.sp"], control))
    runs = {
        "ref_period": measure.log_value(log, "ref_period"),
        "slew_light": measure.log_value(log, "slew_light"),
        "slew_heavy": measure.log_value(log, "slew_heavy"),
        "step": measure.log_value(log, "tran_step"),
    }
    if all_codes:
        runs["dut_periods"] = [measure.log_value(log, f"period_code_{code}") for code in range(CODES)]
        runs["load_period"] = measure.log_value(log, f"load_period_code_{LOAD_CODE}")
    for name, value in runs.items():
        if name != "dut_periods" and not value > 0:
            raise measure.MeasurementError(f"block runs give {name} = {value}")
    if not all(period > 0 for period in runs.get("dut_periods", [])):
        raise measure.MeasurementError("a DUT period of the block runs is not positive")
    return runs


def jitter_figures(runs, x, temperature):
    """Pair jitter per reference period, estimated from .noise of one light and one heavy stage,
    since ngspice has no periodic noise analysis and its devices are silent in transient."""
    low = abs(x) / runs["ref_period"]
    figures = []
    noise = {}
    for stage in ("light", "heavy"):
        spectra = beat.stage_noise(stage)
        density, ratio = beat.checked_density(stage, spectra, low, temperature)
        frequency, _, voltage, _ = spectra
        noise[stage] = kinbeat.node_noise(frequency, voltage, low)
        figures += [(f"noise_{stage}_a2_per_hz", density), (f"noise_{stage}_thermal_ratio", ratio),
                    (f"node_noise_{stage}_mv", noise[stage] * 1e3)]
    ring = kinbeat.period_jitter(noise["light"], runs["slew_light"], noise["heavy"], runs["slew_heavy"])
    pair = kinbeat.pair_jitter(ring, runs["ref_period"])
    figures += [("slew_light_v_per_ns", runs["slew_light"] * 1e-9), ("slew_heavy_v_per_ns", runs["slew_heavy"] * 1e-9),
                ("period_jitter_fs", ring * 1e15), ("pair_jitter_ppm", pair * 1e6),
                ("beat_jitter_periods", kinbeat.beat_jitter(pair, x))]
    return pair, figures


def trim_procedure(offsets, loaded, jitter):
    """Count-only trim of mismatch parts: how many got a code, the extreme offsets, and DUTs left slower."""
    parts = kinbeat.mismatch_parts(offsets, loaded, MISMATCH_SIGMA, MISMATCH_PARTS, MISMATCH_SEED)
    chosen = []
    for index, (part, part_loaded) in enumerate(parts):
        try:
            code = kinbeat.count_only_trim(part, part_loaded, jitter=jitter, seed=MISMATCH_SEED + index)
        except ValueError as error:
            raise measure.MeasurementError(f"trim procedure, part {index}: {error}")
        if code is not None:
            chosen.append(part[code])
    if not chosen:
        raise measure.MeasurementError("the count-only trim accepted no code on any part")
    inside = sum(WINDOW[0] <= x <= WINDOW[1] for x in chosen)
    return [
        ("trim_procedure_parts", len(parts)),
        ("trim_procedure_trimmed", len(chosen)),
        ("trim_procedure_in_window", inside),
        ("trim_procedure_worst_low_pct", min(chosen) * 100),
        ("trim_procedure_worst_high_pct", max(chosen) * 100),
        ("trim_procedure_slower_dut", sum(x < 0 for x in chosen)),
        ("trim_procedure_sigma_pct", MISMATCH_SIGMA * 100),
    ]


def main():
    supply = float(measure.environment("SIGNOFF_VDD"))
    temperature = float(measure.environment("SIGNOFF_TEMP"))
    process = measure.environment("SIGNOFF_PROCESS")

    # the agreement row binds at typical and the trim procedure's rows at the slow corners
    if process == "tt":
        return agreement(supply, temperature)
    return trim_figures(temperature)


def agreement(supply, temperature):
    """Model count at the code nearest 1% against the whole circuit's first valid count.

    The model takes its offset from the rings-alone runs of the search that sets the whole circuit's
    code, and its slews from one more run of the reference alone, which runs beside the coupled run.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        blocks = pool.submit(block_runs, False)
        whole = pool.submit(whole_circuit, supply)
        runs = blocks.result()
        coupled = whole.result()
    model_count, jitter, figures = prediction(runs, coupled["code"], coupled["offset"], temperature)
    return figures + [
        ("coupled_runs", 1),
        ("transistor_count", coupled["count"]),
        ("error_counts", abs(model_count - coupled["count"])),
    ]


def prediction(runs, code, x, temperature):
    """The model's count at one code, its jitter, and the figures that go with them."""
    if x == 0:
        raise measure.MeasurementError(f"code {code} sits at no offset")
    jitter, noise_figures = jitter_figures(runs, x, temperature)
    try:
        model_count = kinbeat.first_count(x, jitter=jitter)
    except ValueError as error:
        raise measure.MeasurementError(f"model: {error}")
    figures = [
        ("ref_period_ns", runs["ref_period"] * 1e9),
        ("step_ps", runs["step"] * 1e12),
        ("code", code),
        ("model_offset_pct", x * 100),
        ("model_beat_ratio", kinbeat.beat_ratio(x)),
        ("model_count", model_count),
    ]
    return model_count, jitter, figures + noise_figures


def trim_figures(temperature):
    """Trim steps, the known-load shift and the count-only trim of mismatch parts, from every code."""
    runs = block_runs()
    offsets = kinbeat.code_offsets(runs["dut_periods"], runs["ref_period"])
    loaded = kinbeat.load_offsets(runs["dut_periods"], runs["ref_period"], runs["load_period"], LOAD_CODE)
    steps = kinbeat.trim_steps(offsets)
    code = kinbeat.nearest_code(offsets)
    _, jitter, figures = prediction(runs, code, offsets[code], temperature)
    return figures + [
        ("trim_step_max_pct", max(steps) * 100),
        ("trim_step_min_pct", min(steps) * 100),
        ("trim_step_carry_pct", steps[7] * 100),
        ("load_shift_pct", (offsets[LOAD_CODE] - loaded[LOAD_CODE]) * 100),
    ] + [(f"offset_code_{index}_pct", value * 100) for index, value in enumerate(offsets)] + \
        trim_procedure(offsets, loaded, jitter) + [("coupled_runs", 0)]


def whole_circuit(supply):
    """First valid count of the macro with the counter's RTL, at the code nearest 1% from rings alone."""
    code, offset, ref_period, log = drive.search(1, step_periods=STEP_PERIODS)
    step = measure.log_value(log, "tran_step")
    beat_periods = min(kinbeat.beat_ratio(offset / 100), kinbeat.SATURATED)
    limit = 1.5 * (20e-9 + (2 * beat_periods + 40) * ref_period + 200e-9)
    _, found = drive.coupled("model", code, supply, 1, limit, SAVED, step=step)
    return {"code": code, "offset": offset / 100, "count": found[0][1]}


if __name__ == "__main__":
    measure.run(main)
