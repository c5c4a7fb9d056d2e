#!/usr/bin/env python3
"""PRBS-7 pattern source for the eye bench"""

import argparse
from pathlib import Path

START = 2e-9
UNIT_INTERVAL = 1e-9
EDGE = 50e-12


def prbs7(seed=0x7F):
    """The 127 bits of x^7 + x^6 + 1 from a nonzero seed."""
    state = seed
    bits = []
    for _ in range(127):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | feedback) & 0x7F
    return bits


def pwl_points(bits, start=START, unit_interval=UNIT_INTERVAL, edge=EDGE):
    """Corners of a unit pattern of +1 and -1, holding the first bit from time zero."""
    levels = [2 * bit - 1 for bit in bits]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge_start = start + index * unit_interval
            points.append((edge_start, levels[index - 1]))
            points.append((edge_start + edge, levels[index]))
    return points


def deck_text(bits):
    points = pwl_points(bits)
    lines = ["* PRBS-7 unit pattern, written by benches/prbs7.py: edit and rerun that script, not this file",
             f"* {len(bits)} bits from {START * 1e9:g} ns, {UNIT_INTERVAL * 1e9:g} ns a bit, "
             f"{EDGE * 1e12:g} ps edges, +1 and -1 V",
             "vpat pat 0 pwl("]
    for first in range(0, len(points), 4):
        group = points[first:first + 4]
        lines.append("+ " + " ".join(f"{time * 1e9:.3f}n {level:d}" for time, level in group))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the PRBS-7 PWL source that benches/rx_eye.sp includes.")
    parser.add_argument("out", nargs="?", default=str(Path(__file__).with_name("prbs7.inc")))
    arguments = parser.parse_args()
    bits = prbs7()
    Path(arguments.out).write_text(deck_text(bits))
    print(f"wrote {arguments.out}: {len(bits)} bits, {sum(bits)} ones")


if __name__ == "__main__":
    main()
