#!/usr/bin/env python3
"""Equaliser gain, lift, f0 and Q per boost code."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.wrdata import MeasureError, data_path, first_fall, read, run  # noqa: E402

REFERENCE_HZ = 1e6
HALF_POWER_DB = 10 * math.log10(2)


def band_pass(frequency, response, path):
    """Centre frequency and Q of a band-pass response, from its peak and half-power points."""
    level = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(level))
    if peak == 0 or peak == len(level) - 1:
        raise MeasureError(f"{path}: the band-pass peak lies at the end of the sweep")

    # Fit a parabola in log frequency through the peak and its neighbours
    x = np.log10(frequency[peak - 1:peak + 2])
    y = level[peak - 1:peak + 2]
    a, b, c = np.polyfit(x, y, 2)
    centre = 10 ** (-b / (2 * a))
    top = c - b * b / (4 * a)

    # Find the half-power points on both sides
    threshold = top - HALF_POWER_DB
    upper = first_fall(frequency, level, centre, threshold)
    below = level[:peak + 1][::-1]
    lower = first_fall(1 / frequency[:peak + 1][::-1], below, 1 / centre, threshold)
    if upper is None or lower is None:
        raise MeasureError(f"{path}: the band-pass response does not fall 3 dB on both sides")
    return centre, centre / (upper - 1 / lower)


def read_codes(arguments):
    """Sweeps of every boost code, checked for one frequency axis and the output's polarity."""
    paths = [data_path(None, f"{arguments.prefix}_c{code}.dat") for code in range(arguments.codes)]
    waves = [read(path, "frequency") for path in paths]
    frequency = waves[0].scale
    for path, wave in zip(paths, waves):
        if len(wave.scale) != len(frequency) or np.any(wave.scale != frequency):
            raise MeasureError(f"{path}: its sweep differs from code 0's")
    if frequency[0] > REFERENCE_HZ or frequency[-1] < arguments.fstop * (1 - 1e-6):
        raise MeasureError(f"{paths[0]}: the sweep must run from 1 MHz or below to {arguments.fstop:.6g} Hz")
    outputs = [wave.vector(arguments.output, "complex") for wave in waves]
    band = [wave.vector(arguments.band, "complex") for wave in waves]

    # Check the polarity at low frequency
    for path, output in zip(paths, outputs):
        if np.any(output == 0):
            raise MeasureError(f"{path}: gain is exactly zero")
        phase = math.degrees(np.angle(output[0]))
        if abs(phase) > 90:
            raise MeasureError(f"{path}: phase is {phase:.1f} degrees at {frequency[0]:.6g} Hz, "
                               "the differential inputs or outputs are swapped")

    # Read each code's gain at 1 MHz
    levels = [20 * np.log10(np.abs(output)) for output in outputs]
    gains = [float(np.interp(math.log10(REFERENCE_HZ), np.log10(frequency), level)) for level in levels]
    return paths, frequency, band, levels, gains


def lifts(paths, frequency, band, levels):
    """Lift of code k over code 0 in dB at code k's own f0."""
    figures = []
    for code in range(1, len(paths)):
        centre, _ = band_pass(frequency, band[code], paths[code])
        ratio = levels[code] - levels[0]
        figures.append((f"lift_c{code}_db", float(np.interp(math.log10(centre), np.log10(frequency), ratio))))
    return figures


def measure(arguments):
    paths, frequency, band, levels, gains = read_codes(arguments)
    figures = [(f"gain_c{code}_db", gain) for code, gain in enumerate(gains)]

    # Read code 0's bandwidth and peaking
    corner = first_fall(frequency, levels[0], REFERENCE_HZ, gains[0] - HALF_POWER_DB)
    if corner is None:
        raise MeasureError(f"{paths[0]}: code 0 does not fall 3 dB below its 1 MHz gain")
    above = levels[0][frequency >= REFERENCE_HZ]
    figures.append((f"bw_c0_mhz", corner / 1e6))
    figures.append(("peaking_db", max(float(np.max(above)), gains[0]) - gains[0]))

    # Read f0 and Q from the band-pass node at code 0
    centre, quality = band_pass(frequency, band[0], paths[0])
    figures.append(("f0_mhz", centre / 1e6))
    figures.append(("q", quality))

    figures += lifts(paths, frequency, band, levels)
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Gain in dB at 1 MHz at every boost code; code 0's -3 dB bandwidth and peaking; "
                    "f0 and Q of the band-pass node at code 0, from its peak and half-power points; "
                    "and the lift of code k over code 0 in dB at code k's own f0.")
    parser.add_argument("--prefix", default="eq_ac", help="data files PREFIX_cK.dat (default eq_ac)")
    parser.add_argument("--codes", type=int, default=4, help="number of boost codes (default 4)")
    parser.add_argument("--output", default="vout", help="output vector (default vout)")
    parser.add_argument("--band", default="vbp", help="band-pass node vector (default vbp)")
    parser.add_argument("--fstop", type=float, default=10e9, help="stop frequency in Hz (default 10e9)")
    arguments = parser.parse_args()
    if arguments.codes < 2:
        parser.error("--codes must be at least 2")
    run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
