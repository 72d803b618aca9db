"""Supply bench: a 100 mV step on avdd while the macro counts."""

import drive
import measure


SAVED = ["en", "avdd", "q", "ref_clk", "valid"] + [f"c{bit}" for bit in range(8)]
STEP = 0.1
EDGE = "10n"


def main():
    supply = float(measure.environment("SIGNOFF_VDD"))
    # only the code and the beat length come from the search, so the joint-rail runs are left out
    code, offset, ref_period, _ = drive.search(1, joint_rails=False)

    # step towards the middle of the supply range once the first count is in; the second count
    # spans the step and the third begins after it
    stepped = supply - STEP if supply > 1.75 else supply + STEP
    limit = 1.5 * (300e-9 + (4 * 100 / abs(offset) + 60) * ref_period)
    step = drive.step_at("vavdd", supply, stepped, edge=EDGE)
    data, found = drive.coupled("supply", code, supply, 3, limit, SAVED, at_report={1: step})
    middle = measure.crossings(data["time"], data["avdd"], supply + (stepped - supply) / 2,
                               +1 if stepped > supply else -1)
    if len(middle) != 1:
        raise measure.MeasurementError("avdd did not step once")
    before, after = measure.counts_around(found, middle[0], 20 * ref_period)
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
