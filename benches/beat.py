"""Beat bench: four consecutive counts with ring noise injected, sized from .noise of single stages."""

import math
import os

import drive
import measure


SAVED = ["en", "q", "ref_clk", "valid"] + [f"c{bit}" for bit in range(8)]
# held samples every 50 ps keep the white level of .noise up to a few GHz, beyond the stages' own
# bandwidth; at 20 ps every new sample cut the time step to a few ps and the run cost four times as much
SAMPLE = 50e-12
LIGHT_STAGES = ["s1", "s2", "s3", "s4", "ring_tap", "s6", "s7", "s8", "s9", "s10"]


def noise_density(stage):
    """Drain current noise of one ring stage at its switching point, A^2/Hz at 1 GHz."""
    control = f"""
.control
noise v({stage}) iprobe_{stage} lin 3 0.5e9 1.5e9
setplot noise1
let density = inoise_spectrum[1]^2
echo "density_{stage} = $&density"
.endc
"""
    log = drive.run(f"noise_{stage}", drive.compose("kinbeat stage noise", ["benches/include/stage_noise.sp"], control),
                    latches=False)
    return measure.log_value(log, f"density_{stage}")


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
    heavy = noise_density("heavy")
    light = noise_density("light")
    code, offset, ref_period, _ = drive.search(1)

    folder = measure.environment("SIGNOFF_DIR")
    sources = os.path.join(folder, "noise_sources.sp")
    with open(sources, "w") as handle:
        handle.write(injections(heavy, light))
    limit = 1.5 * (300e-9 + (5 * 100 / abs(offset) + 60) * ref_period)
    _, found = drive.coupled("beat", code, supply, 4, limit, SAVED, extra_fixtures=[sources])
    counts = [count for _, count in found[:4]]
    ratio = 100 / abs(offset)
    figures = [("code", code), ("beat_ratio", ratio),
               ("noise_heavy_a2_per_hz", heavy), ("noise_light_a2_per_hz", light)]
    figures += [(f"count_{index + 1}", count) for index, count in enumerate(counts)]
    figures.append(("error_counts", measure.worst_error(counts, ratio)))
    return figures


if __name__ == "__main__":
    measure.run(main)
