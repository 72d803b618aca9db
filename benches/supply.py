"""Supply bench: a 100 mV step on avdd while the macro counts."""

import drive
import measure


SAVED = ["en", "q", "ref_clk", "valid"] + [f"c{bit}" for bit in range(8)]
STEP = 0.1
EDGE = 10e-9


def main():
    supply = float(measure.environment("SIGNOFF_VDD"))
    logic_level = float(measure.environment("SIGNOFF_DVDD")) / 2
    code, offset, ref_period, _ = drive.search(1)
    beat = 100 / abs(offset) * ref_period

    # step towards the middle of the supply range
    stepped = supply - STEP if supply > 1.75 else supply + STEP
    step_time = 40e-9 + 2.5 * beat
    run_time = 40e-9 + 4.8 * beat
    source = (f"alter @vavdd[pwl] = [ 0 {supply} {step_time:.6g} {supply} "
              f"{step_time + EDGE:.6g} {stepped} 1 {stepped} ]")
    data = drive.coupled("supply", code, supply, run_time, SAVED, settings=source)
    found = measure.reports(data, logic_level)
    before, after = measure.counts_around(found, step_time, 20 * ref_period)
    move = abs(100 / before - 100 / after)
    return [
        ("code", code),
        ("stepped_supply_v", stepped),
        ("count_before", before),
        ("count_after", after),
        ("shift_move_pct", move),
    ]


if __name__ == "__main__":
    measure.run(main)
