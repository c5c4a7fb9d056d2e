#!/usr/bin/env python3
"""Equaliser input-referred noise and its largest contributors."""

import argparse
import math
import sys
from pathlib import Path

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.noiseshare import INPUT, TOTAL, input_noise, read_raw  # noqa: E402
from measure.wrdata import MeasureError, data_path, report  # noqa: E402

# The device vectors must add up to the total, because their sources are uncorrelated
SUM_TOLERANCE = 0.01


def device_totals(values):
    """Output noise power of each device, keyed by its instance path.

    ngspice writes a device's total under its own name and each of its sources under that name
    followed by ".source" or "_source", so a vector whose shortened name is also a vector is a source.
    """
    totals = {}
    for name, value in values.items():
        if not name.startswith("onoise") or name in (TOTAL, INPUT):
            continue
        cut = max(name.rfind("."), name.rfind("_"))
        if name[:cut] in values:
            continue
        totals[instance(name)] = totals.get(instance(name), 0.0) + value
    return totals


def instance(name):
    """Instance path of a device's noise vector, without the prefix and the model name."""
    for prefix in ("onoise.m.", "onoise_r.", "onoise."):
        if name.startswith(prefix):
            path = name[len(prefix):].split(".")
            break
    else:
        path = [name[len("onoise_"):]]
    if len(path) > 1 and "__" in path[-1]:
        path = path[:-1]
    return ".".join(path)


def block(path, depth):
    """The block holding a device, at most depth levels down and never the device itself."""
    parts = path.split(".")
    if len(parts) == 1:
        return path
    return ".".join(parts[:min(depth, len(parts) - 1)])


def shares(path, arguments):
    """Output noise power shares in percent by device and by block, largest first."""
    values, _ = read_raw(path)
    if TOTAL not in values:
        raise MeasureError(f"{path}: no vector {TOTAL}")
    total = values[TOTAL]
    if not total > 0 or not math.isfinite(total):
        raise MeasureError(f"{path}: total output noise is {total}, not positive")
    totals = device_totals(values)
    if not totals:
        raise MeasureError(f"{path}: no device contributions (the deck must write them with sqrnoise set)")
    if any(value < 0 or not math.isfinite(value) for value in totals.values()):
        raise MeasureError(f"{path}: a device contribution is negative or not finite")
    summed = sum(totals.values())
    if abs(summed / total - 1) > SUM_TOLERANCE:
        raise MeasureError(f"{path}: the device contributions add up to {100 * summed / total:.1f} % "
                           "of the total output noise")

    # Group the devices into blocks
    blocks = {}
    for name, value in totals.items():
        key = block(name, arguments.depth)
        blocks[key] = blocks.get(key, 0.0) + value

    def largest(table):
        ranked = sorted(table.items(), key=lambda item: -item[1])[:arguments.top]
        return [(name, 100 * value / total) for name, value in ranked]
    return largest(blocks), largest(totals)


def table(code, blocks, devices):
    """Text table of one code's shares, with no line that reads as a figure."""
    lines = [f"code {code}: share of the output noise power at 10 MHz, in percent"]
    for title, rows in (("block", blocks), ("device", devices)):
        width = max(len(title), *(len(name) for name, _ in rows))
        lines.append(f"  {title:<{width}}  share")
        lines += [f"  {name:<{width}}  {share:5.1f}" for name, share in rows]
    return "\n".join(lines)


def measure(arguments):
    # Read the input-referred noise of every code
    figures = []
    for code in range(arguments.codes):
        path = data_path(None, arguments.per_code.format(code=code))
        figures.append((f"vn_c{code}_nv", input_noise(path, arguments.frequency)))

    # Rank the contributors of the codes that hold them
    tables = []
    for code in arguments.shares:
        if not 0 <= code < arguments.codes:
            raise MeasureError(f"code {code} has no rawfile among the {arguments.codes} codes")
        path = data_path(None, arguments.per_code.format(code=code))
        tables.append(table(code, *shares(path, arguments)))
    return figures, tables


def main():
    parser = argparse.ArgumentParser(
        description="Input-referred noise density in nV/rtHz at every boost code, from one-point noise "
                    "analyses written as ASCII rawfiles, and for some codes a table of the largest "
                    "contributors' shares of the output noise power, by block and by device, from "
                    "the same analyses written with sqrnoise set and every vector.")
    parser.add_argument("--codes", type=int, default=4, help="number of boost codes (default 4)")
    parser.add_argument("--per-code", default="eq_noise_c{code}.raw",
                        help="rawfile of each code, with {code} for its number, relative to SIGNOFF_DIR "
                             "(default eq_noise_c{code}.raw)")
    parser.add_argument("--shares", type=int, nargs="*", default=[3, 0],
                        help="codes whose contributors are ranked (default 3 0)")
    parser.add_argument("--top", type=int, default=8, help="rows of each table (default 8)")
    parser.add_argument("--depth", type=int, default=3,
                        help="instance levels that name a block, as in xeq.xcore.xff1 (default 3)")
    parser.add_argument("--frequency", type=float, default=10e6,
                        help="frequency in Hz of the points (default 10e6)")
    arguments = parser.parse_args()
    if arguments.codes < 1 or "{code}" not in arguments.per_code:
        parser.error("--codes must be at least 1 and --per-code must hold {code}")
    if arguments.top < 1 or arguments.depth < 1:
        parser.error("--top and --depth must be at least 1")

    # Print the tables after the figures, so a failure prints neither
    try:
        figures, tables = measure(arguments)
        report(figures)
    except MeasureError as error:
        print(f"eqnoise: error: {error}", file=sys.stderr)
        sys.exit(1)
    for text in tables:
        print(text)


if __name__ == "__main__":
    main()
