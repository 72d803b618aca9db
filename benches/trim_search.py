"""Trim search: the code nearest 1% for one mismatch sample, from free-running rings."""

import drive
import measure


def main():
    # the joint rail moves an offset by about 0.01 points, which counts need and the trim window does not
    code, offset, _, log = drive.search(1, joint_rails=False)
    return [
        ("code", code),
        ("offset_pct", offset),
        ("offset_code8_pct", measure.log_value(log, "offset_code8_pct")),
        ("code_margin", measure.log_value(log, "code_margin")),
    ]


if __name__ == "__main__":
    measure.run(main)
