#!/usr/bin/env python3
"""Vertical eye opening per boost code."""

import argparse
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.wrdata import MeasureError, data_path, read, run  # noqa: E402

DELAY_STEP = 2e-12


def pattern_bits(wave, name, start, unit_interval, count):
    """Bits of a +1/-1 unit pattern, read at the middle of each unit interval."""
    pattern = wave.vector(name)
    middles = start + (np.arange(count) + 0.5) * unit_interval
    if middles[-1] > wave.scale[-1]:
        raise MeasureError(f"{wave.path}: the pattern vector ends at {wave.scale[-1]:.6g} s, "
                           f"before bit {count - 1}")
    levels = np.interp(middles, wave.scale, pattern)
    if np.any(np.abs(np.abs(levels) - 1) > 0.1):
        raise MeasureError(f"{wave.path}: {name} is not a pattern of +1 and -1 at the bit centres")
    return levels > 0


def openings(time, output, bits, start, unit_interval, skip, latency):
    """Delays from the bit starts and the eye opening (lowest one less highest zero) at each."""
    delays = np.arange(0, latency * unit_interval, DELAY_STEP)
    judged = np.arange(skip, len(bits))
    samples = np.interp(start + judged[None, :] * unit_interval + delays[:, None], time, output)
    ones = bits[judged]
    if ones.all() or not ones.any():
        raise MeasureError("the judged bits hold no ones or no zeros")
    return delays, samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)


def eye(path, arguments):
    """Best vertical opening in V at one boost code, and the delay at which it is sampled."""
    wave = read(path, "time")
    output = wave.vector(arguments.output)

    # Check that the transient reached its stop time
    stop = arguments.start + (arguments.bits - 1 + arguments.latency) * arguments.ui
    if wave.scale[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path}: the run ends at {wave.scale[-1]:.6g} s before {stop:.6g} s, "
                           "the transient stopped early")
    bits = pattern_bits(wave, arguments.pattern, arguments.start, arguments.ui, arguments.bits)

    # Sweep the sampling delay over the allowed latency
    delays, opening = openings(wave.scale, output, bits, arguments.start, arguments.ui,
                               arguments.skip, arguments.latency)
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        _, inverted = openings(wave.scale, -output, bits, arguments.start, arguments.ui,
                               arguments.skip, arguments.latency)
        if inverted.max() > 0:
            raise MeasureError(f"{path}: the eye opens only with the output inverted, "
                               "the differential inputs or outputs are swapped")
    return float(opening[best]), float(delays[best])


def measure(arguments):
    figures = []
    for code in range(arguments.codes):
        path = data_path(None, f"{arguments.prefix}_c{code}.dat")
        opening, _ = eye(path, arguments)
        figures.append((f"eye_c{code}_mv", opening * 1e3))

    # Pick the widest eye, the lowest code on a tie
    best = max(range(arguments.codes), key=lambda code: (figures[code][1], -code))
    figures.append(("eye_best_mv", figures[best][1]))
    figures.append(("eye_best_code", best))
    return figures


def parser():
    parser = argparse.ArgumentParser(
        description="Vertical eye opening in mV of a differential output driven by a PRBS pattern, "
                    "at every boost code: the lowest sample of a one less the highest sample of a "
                    "zero over the bits after the skipped ones, at the best sampling delay. The delay "
                    "is swept from the bit start over the allowed latency, which takes in the best "
                    "phase in the unit interval. A closed eye gives a negative opening.")
    parser.add_argument("--prefix", default="rx_eye", help="data files PREFIX_cK.dat (default rx_eye)")
    parser.add_argument("--codes", type=int, default=4, help="number of boost codes (default 4)")
    parser.add_argument("--output", default="vout", help="output vector (default vout)")
    parser.add_argument("--pattern", default="vpat", help="unit pattern vector, +1 and -1 (default vpat)")
    parser.add_argument("--start", type=float, default=2e-9, help="start of bit 0 in s (default 2e-9)")
    parser.add_argument("--ui", type=float, default=1e-9, help="unit interval in s (default 1e-9)")
    parser.add_argument("--bits", type=int, default=127, help="bits in the pattern (default 127)")
    parser.add_argument("--skip", type=int, default=10, help="first bits left out (default 10)")
    parser.add_argument("--latency", type=int, default=3,
                        help="largest sampling delay in unit intervals (default 3)")
    return parser


def main():
    arguments = parser().parse_args()
    if arguments.codes < 1 or arguments.ui <= 0 or arguments.latency < 1:
        parser().error("--codes, --ui and --latency must be positive")
    if not 0 <= arguments.skip < arguments.bits - 1:
        parser().error("--skip must leave at least two bits")
    run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
