"""Trim search: the code nearest 1% for one mismatch sample, from free-running rings."""

import drive
import measure


def main():
    code, offset, _, _ = drive.search(1)
    return [("code", code), ("offset_pct", offset)]


if __name__ == "__main__":
    measure.run(main)
