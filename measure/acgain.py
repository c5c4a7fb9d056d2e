#!/usr/bin/env python3
"""Closed-loop gain and bandwidth per code."""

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


def measure_code(path, arguments):
    wave = read(path, "frequency")
    frequency = wave.scale
    name = arguments.vector or wave.only_vector()
    gain = wave.vector(name, "complex")

    # Check the sweep
    if frequency[-1] < arguments.fstop * (1 - 1e-6):
        raise MeasureError(f"{path}: sweep ends at {frequency[-1]:.6g} Hz before the stop "
                           f"frequency {arguments.fstop:.6g} Hz")
    if frequency[0] > REFERENCE_HZ:
        raise MeasureError(f"{path}: sweep starts at {frequency[0]:.6g} Hz, above 1 MHz")
    if np.any(gain == 0):
        raise MeasureError(f"{path}: gain is exactly zero")
    phase = math.degrees(np.angle(gain[0]))
    if abs(phase) > 90:
        raise MeasureError(f"{path}: phase is {phase:.1f} degrees at {frequency[0]:.6g} Hz, "
                           "the differential inputs or outputs are swapped")

    # Read the gain at 1 MHz and the half-power point above it
    level = 20 * np.log10(np.abs(gain))
    reference = float(np.interp(math.log10(REFERENCE_HZ), np.log10(frequency), level))
    corner = first_fall(frequency, level, REFERENCE_HZ, reference - HALF_POWER_DB)
    if corner is None:
        raise MeasureError(f"{path}: gain does not fall 3 dB below its 1 MHz value "
                           f"before {frequency[-1]:.6g} Hz")

    # Take the largest gain from 1 MHz up, against the gain at 1 MHz
    above = level[frequency >= REFERENCE_HZ]
    peaking = max(float(np.max(above)), reference) - reference
    return reference, corner, peaking


def measure(arguments):
    if arguments.files:
        if len(arguments.files) != arguments.codes:
            raise MeasureError(f"{len(arguments.files)} files given for {arguments.codes} codes")
        paths = [data_path(name, None) for name in arguments.files]
    else:
        paths = [data_path(None, f"ac_c{code}.dat") for code in range(arguments.codes)]

    gains = []
    bandwidths = []
    peakings = []
    for path in paths:
        gain, corner, peaking = measure_code(path, arguments)
        gains.append(gain)
        bandwidths.append(corner / 1e6)
        peakings.append(peaking)

    # Compare code k with its ideal gain of k + 1
    errors = [abs(gain - 20 * math.log10(code + 1)) for code, gain in enumerate(gains)]

    figures = [(f"gain_c{code}_db", value) for code, value in enumerate(gains)]
    figures += [(f"bw_c{code}_mhz", value) for code, value in enumerate(bandwidths)]
    figures.append(("bw_min_mhz", min(bandwidths)))
    figures.append(("bw_ratio", max(bandwidths) / min(bandwidths)))
    figures.append(("peaking_db", max(peakings)))
    figures.append(("gain_err_db", max(errors)))
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Gain in dB at 1 MHz and -3 dB (half-power) bandwidth above it, per code, "
                    "from AC sweeps of the differential output driven by a 1 V differential input; "
                    "also the worst peaking above the 1 MHz gain, the worst gain error from "
                    "20 log10(k + 1) over the codes k, and the largest bandwidth over the codes "
                    "divided by the smallest.")
    parser.add_argument("files", nargs="*", help="one wrdata file per code, in code order "
                        "(default ac_c0.dat ...; relative to SIGNOFF_DIR)")
    parser.add_argument("--codes", type=int, default=8, help="number of codes (default 8)")
    parser.add_argument("--fstop", type=float, default=10e9,
                        help="stop frequency in Hz that every sweep must reach (default 10e9)")
    parser.add_argument("--vector", help="name of the gain vector (default: the only vector in the file)")
    arguments = parser.parse_args()
    if arguments.codes < 1 or arguments.fstop <= REFERENCE_HZ:
        parser.error("--codes must be at least 1 and --fstop above 1 MHz")
    run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
