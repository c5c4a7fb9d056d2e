#!/usr/bin/env python3
"""Receive path gain, bandwidth, lift and noise per boost code."""

import argparse
import sys
from pathlib import Path

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.eqac import HALF_POWER_DB, REFERENCE_HZ, band_pass, lifts, read_codes  # noqa: E402
from measure.noiseshare import input_noise  # noqa: E402
from measure.wrdata import MeasureError, data_path, first_fall, run  # noqa: E402

NOISE_HZ = 10e6


def measure(arguments):
    paths, frequency, band, levels, gains = read_codes(arguments)
    figures = [(f"gain_c{code}_db", gain) for code, gain in enumerate(gains)]

    # Read each code's half-power point above 1 MHz
    for code, (path, level, gain) in enumerate(zip(paths, levels, gains)):
        corner = first_fall(frequency, level, REFERENCE_HZ, gain - HALF_POWER_DB)
        if corner is None:
            raise MeasureError(f"{path}: code {code} does not fall 3 dB below its 1 MHz gain "
                               f"before {frequency[-1]:.6g} Hz")
        figures.append((f"bw_c{code}_mhz", corner / 1e6))

    # Read f0 from the band-pass node at code 0
    centre, _ = band_pass(frequency, band[0], paths[0])
    figures.append(("f0_mhz", centre / 1e6))
    figures += lifts(paths, frequency, band, levels)

    # Read the input-referred noise at 10 MHz
    for code in arguments.noise_codes:
        path = data_path(None, f"{arguments.noise_prefix}_c{code}.raw")
        figures.append((f"vn_c{code}_nv", input_noise(path, NOISE_HZ)))
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Receive path: gain in dB at 1 MHz and the -3 dB bandwidth above it at every "
                    "boost code; f0 of the equaliser's band-pass node at code 0; the lift of code k "
                    "over code 0 in dB at code k's own f0, as measure/eqac.py reads it; and the "
                    "input-referred noise in nV/rtHz at 10 MHz at the noise codes.")
    parser.add_argument("--prefix", default="rx_ac", help="data files PREFIX_cK.dat (default rx_ac)")
    parser.add_argument("--codes", type=int, default=4, help="number of boost codes (default 4)")
    parser.add_argument("--output", default="vout", help="output vector (default vout)")
    parser.add_argument("--band", default="vbp", help="band-pass node vector (default vbp)")
    parser.add_argument("--fstop", type=float, default=10e9, help="stop frequency in Hz (default 10e9)")
    parser.add_argument("--noise-prefix", default="rx_noise",
                        help="noise rawfiles PREFIX_cK.raw (default rx_noise)")
    parser.add_argument("--noise-codes", type=int, nargs="+", default=[0, 3],
                        help="boost codes with a noise run (default 0 3)")
    arguments = parser.parse_args()
    if arguments.codes < 2:
        parser.error("--codes must be at least 2")
    if any(code < 0 or code >= arguments.codes for code in arguments.noise_codes):
        parser.error("--noise-codes must lie among the boost codes")
    run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
