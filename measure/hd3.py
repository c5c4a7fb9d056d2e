#!/usr/bin/env python3
"""Third harmonic of a differential tone."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.wrdata import MeasureError, data_path, read, run  # noqa: E402

POINTS_PER_PERIOD = 256
MIN_SAMPLES_PER_PERIOD = 20


def resample(time, values, grid):
    """Cubic Hermite interpolation with three-point slopes on a non-uniform grid."""
    step = np.diff(time)
    slope = np.diff(values) / step
    tangent = np.empty_like(values)
    tangent[1:-1] = (step[1:] * slope[:-1] + step[:-1] * slope[1:]) / (step[:-1] + step[1:])
    tangent[0] = slope[0]
    tangent[-1] = slope[-1]
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    s = (grid - time[index]) / step[index]
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s * s * (3 - 2 * s)
    h11 = s * s * (s - 1)
    return (h00 * values[index] + h10 * step[index] * tangent[index]
            + h01 * values[index + 1] + h11 * step[index] * tangent[index + 1])


def harmonic(grid, values, frequency):
    """Complex amplitude of one harmonic over whole periods of a uniform grid."""
    phase = 2 * math.pi * frequency * (grid - grid[0])
    return 2 * np.mean(values * np.exp(-1j * phase))


def measure(arguments):
    path = data_path(arguments.file, "hd3.dat")
    wave = read(path, "time")
    time = wave.scale
    vin = wave.vector("vin")
    vout = wave.vector("vout")

    # Place the window on the last whole periods
    period = 1 / arguments.f0
    stop = time[-1]
    start = stop - arguments.periods * period
    if arguments.tstop is not None and stop < arguments.tstop * (1 - 1e-6):
        raise MeasureError(f"{path}: data ends at {stop:.6g} s before the stop time {arguments.tstop:.6g} s")
    if time[0] > start + 1e-6 * period:
        raise MeasureError(f"{path}: data spans {stop - time[0]:.6g} s, shorter than "
                           f"{arguments.periods} periods of {arguments.f0:.6g} Hz")
    start = max(start, time[0])
    samples = np.count_nonzero(time >= start)
    if samples < MIN_SAMPLES_PER_PERIOD * arguments.periods:
        raise MeasureError(f"{path}: only {samples} samples in {arguments.periods} periods, "
                           "the transient step is too coarse for the third harmonic")

    # Resample and project
    count = POINTS_PER_PERIOD * arguments.periods
    grid = start + (stop - start) * np.arange(count) / count
    vin_grid = resample(time, vin, grid)
    vout_grid = resample(time, vout, grid)
    vin_first = harmonic(grid, vin_grid, arguments.f0)
    vout_first = harmonic(grid, vout_grid, arguments.f0)
    vout_third = harmonic(grid, vout_grid, 3 * arguments.f0)

    # Check the stimulus and the polarity
    vin_ac = np.mean((vin_grid - np.mean(vin_grid)) ** 2)
    if vin_ac == 0 or abs(vin_first) ** 2 / 2 < 0.5 * vin_ac:
        raise MeasureError(f"{path}: vin carries no tone at {arguments.f0:.6g} Hz")
    if abs(vout_first) == 0:
        raise MeasureError(f"{path}: vout carries no tone at {arguments.f0:.6g} Hz")
    shift = math.degrees(np.angle(vout_first / vin_first))
    if abs(shift) > 90:
        raise MeasureError(f"{path}: vout is inverted against vin ({shift:.1f} degrees), "
                           "the differential inputs or outputs are swapped")
    if abs(vout_third) == 0:
        raise MeasureError(f"{path}: third harmonic is exactly zero")

    return [
        ("hd3_dbc", 20 * math.log10(abs(vout_third) / abs(vout_first))),
        ("out_vppd", 2 * abs(vout_first)),
    ]


def main():
    parser = argparse.ArgumentParser(
        description="Third harmonic of vout (v(outp)-v(outn)) driven by vin (v(inp)-v(inn)), "
                    "from the last whole periods of a transient.")
    parser.add_argument("file", nargs="?", help="wrdata file with time, vin and vout "
                        "(default hd3.dat; relative to SIGNOFF_DIR)")
    parser.add_argument("--f0", type=float, default=20e6, help="fundamental in Hz (default 20e6)")
    parser.add_argument("--periods", type=int, default=4,
                        help="whole periods analysed, ending at the last sample (default 4)")
    parser.add_argument("--tstop", type=float, help="stop time in s that the data must reach")
    arguments = parser.parse_args()
    if arguments.f0 <= 0 or arguments.periods < 1:
        parser.error("--f0 must be positive and --periods at least 1")
    run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
