"""Beat bench: four consecutive counts with ring noise injected, sized from .noise of single stages."""

import math
import os
import sys

import numpy

import drive
import measure

sys.path.insert(0, drive.ROOT)

from model import kinbeat  # noqa: E402


SAVED = ["en", "q", "ref_clk", "valid"] + [f"c{bit}" for bit in range(8)]
# held samples every 50 ps keep the white level of .noise up to a few GHz, beyond the stages' own
# bandwidth; at 20 ps every new sample cut the time step to a few ps and the run cost four times as much
SAMPLE = 50e-12
LIGHT_STAGES = ["s1", "s2", "s3", "s4", "ring_tap", "s6", "s7", "s8", "s9", "s10"]
# devices whose gates sit on each stage's node in benches/include/stage_noise.sp
STAGE_DEVICES = {
    "light": [("xnoise_ln", "nfet"), ("xnoise_lp", "pfet")],
    "heavy": [("xnoise_hn2", "nfet"), ("xnoise_hp2", "pfet")],
}
# the stages read 0.9 to 2.0 times 4kT gm in the model bench at the five corners, and a density
# more than THERMAL_TOLERANCE from 4kT GAMMA gm is taken as a failed analysis
GAMMA = 1.0
THERMAL_TOLERANCE = 3.0


def stage_noise(stage):
    """Spectra of one ring stage at its switching point: frequency, current and voltage densities
    (A^2/Hz and V^2/Hz), and the gm of the devices whose gates sit on its node."""
    gm_terms = " + ".join(f"@m.{device}.msky130_fd_pr__{kind}_01v8[gm]" for device, kind in STAGE_DEVICES[stage])
    control = f"""
.control
set numdgt = 12
op
let gm_{stage} = {gm_terms}
print gm_{stage}
noise v({stage}) iprobe_{stage} dec 20 1e5 2e10
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_{stage}.txt inoise_spectrum onoise_spectrum
.endc
"""
    log = drive.run(f"noise_{stage}", drive.compose("kinbeat stage noise", ["benches/include/stage_noise.sp"], control),
                    latches=False)
    gm = measure.log_value(log, f"gm_{stage}")
    frequency, current, voltage = read_spectra(os.path.join(measure.environment("SIGNOFF_DIR"), f"noise_{stage}.txt"))
    return frequency, current, voltage, gm


def read_spectra(path):
    """Frequency and the squared input and output noise densities from a wrdata file."""
    if not os.path.isfile(path):
        raise measure.MeasurementError(f"no noise spectra {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header[:3] != ["frequency", "inoise_spectrum", "onoise_spectrum"] or not rows:
        raise measure.MeasurementError(f"{path} does not hold frequency, inoise_spectrum and onoise_spectrum")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} has a line that is not numbers: {error}")
    if data.ndim != 2 or data.shape[1] != 3:
        raise measure.MeasurementError(f"{path} has rows of another width than its names")
    return data[:, 0], data[:, 1] ** 2, data[:, 2] ** 2


def checked_density(stage, spectra, low, temperature):
    """The stage's effective white current density over the band, refused if it is missing or
    further than THERMAL_TOLERANCE from the stage's thermal noise."""
    frequency, current, voltage, gm = spectra
    try:
        density = kinbeat.effective_density(frequency, current, voltage, low)
    except ValueError as error:
        raise measure.MeasurementError(f"{stage} stage noise: {error}")
    thermal = kinbeat.thermal_density(gm, temperature, GAMMA)
    if not math.isfinite(density) or density <= 0:
        raise measure.MeasurementError(f"{stage} stage noise density is {density}")
    if not math.isfinite(thermal) or thermal <= 0:
        raise measure.MeasurementError(f"{stage} stage gm is {gm}")
    ratio = density / thermal
    if not 1 / THERMAL_TOLERANCE <= ratio <= THERMAL_TOLERANCE:
        raise measure.MeasurementError(f"{stage} stage noise {density:.4g} A^2/Hz is {ratio:.3g} times "
                                       f"4kT gamma gm ({thermal:.4g} A^2/Hz)")
    return density, ratio


def ring_net(ring, stage):
    """A stage output of one ring, named as in the core's netlist.

    The extracted core is flat, so its inner nets carry the instance name joined by an underscore.
    """
    if stage == "ring_tap":
        return f"{ring}_ring_tap"
    joiner = "." if "ring" in drive.netlist_subcircuits() else "_"
    return f"x{ring}{joiner}{stage}"


def injections(heavy, light):
    """Seeded gaussian currents into every stage of both rings of the macro."""
    lines = []
    for ring in ("dut", "ref"):
        nodes = [(f"{ring}_n0", heavy)] + [(ring_net(ring, stage), light) for stage in LIGHT_STAGES]
        for node, density in nodes:
            sigma = math.sqrt(density / (2 * SAMPLE))
            name = node.replace(".", "_")
            lines.append(f"inoise_{name} 0 xmacro.xcore.{node} dc 0 trrandom(2 {SAMPLE} 0 {sigma:.6g} 0)")
    return "\n".join(lines) + "\n"


def main():
    supply = float(measure.environment("SIGNOFF_VDD"))
    temperature = float(measure.environment("SIGNOFF_TEMP"))
    code, offset, ref_period, _ = drive.search(1)

    # a beat's band starts at the beat frequency, below which noise is a slow offset
    low = abs(offset) / 100 / ref_period
    heavy, heavy_ratio = checked_density("heavy", stage_noise("heavy"), low, temperature)
    light, light_ratio = checked_density("light", stage_noise("light"), low, temperature)

    folder = measure.environment("SIGNOFF_DIR")
    sources = os.path.join(folder, "noise_sources.sp")
    with open(sources, "w") as handle:
        handle.write(injections(heavy, light))
    limit = 1.5 * (300e-9 + (5 * 100 / abs(offset) + 60) * ref_period)
    _, found = drive.coupled("beat", code, supply, 4, limit, SAVED, extra_fixtures=[sources])
    counts = [count for _, count in found[:4]]
    ratio = 100 / abs(offset)
    figures = [("code", code), ("beat_ratio", ratio),
               ("noise_heavy_a2_per_hz", heavy), ("noise_light_a2_per_hz", light),
               ("noise_heavy_thermal_ratio", heavy_ratio), ("noise_light_thermal_ratio", light_ratio)]
    figures += [(f"count_{index + 1}", count) for index, count in enumerate(counts)]
    figures.append(("error_counts", measure.worst_error(counts, ratio)))
    return figures


if __name__ == "__main__":
    measure.run(main)
