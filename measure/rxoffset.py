#!/usr/bin/env python3
"""Receive path offset at the equaliser's input after calibration."""

import argparse
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.windows import settled_mean  # noqa: E402
from measure.wrdata import MeasureError, data_path, read, run  # noqa: E402


def measure(arguments):
    if not arguments.slot > 0:
        raise MeasureError(f"slot {arguments.slot:.6g} s is not positive")
    wave = read(data_path(arguments.file, "rx_cal.dat"), "time")
    vout = wave.vector("vout")

    # Read each gain code at each boost code, referred by the nominal gain k + 1
    figures = []
    worst = 0.0
    equaliser = []
    for order, boost in enumerate(arguments.boost):
        outputs = []
        for code in range(arguments.codes):
            start = arguments.start + (order * arguments.codes + code) * arguments.slot
            average = settled_mean(wave, vout, start, arguments.slot, f"boost {boost} code {code}")
            outputs.append(average)
            offset = abs(average) / (code + 1) * 1e3
            figures.append((f"offset_b{boost}_c{code}_mv", offset))
            worst = max(worst, offset)

        # Split the output into the amplifier's own offset and N times the equaliser's
        gains = np.arange(1, arguments.codes + 1)
        slope, intercept = np.polyfit(gains, np.array(outputs), 1)
        figures.append((f"eq_offset_b{boost}_mv", abs(slope) * 1e3))
        figures.append((f"amp_offset_b{boost}_mv", abs(intercept) * 1e3))
        equaliser.append(abs(slope) * 1e3)
    figures.append(("offset_mv", worst))
    figures.append(("eq_offset_mv", max(equaliser)))
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Offset at the equaliser's input, the average differential output over the last "
        "30 % of each slot divided by the amplifier's nominal gain N = k + 1. The slots hold gain "
        "codes 0 to 7 at the first boost code, then 0 to 7 at the next, and so on. offset_mv is the "
        "largest magnitude, in mV. At each boost code a straight line through the outputs against "
        "N splits them into the amplifier's own output offset (amp_offset_bB_mv, the intercept) and "
        "the equaliser's offset at its input (eq_offset_bB_mv, the slope); eq_offset_mv is the "
        "larger slope.")
    parser.add_argument("file", nargs="?", help="wrdata file with time and vout "
                        "(default rx_cal.dat; relative to SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, required=True, help="start of the first slot in s")
    parser.add_argument("--slot", type=float, required=True, help="length of one slot in s")
    parser.add_argument("--codes", type=int, default=8, help="gain codes at each boost code (default 8)")
    parser.add_argument("--boost", type=int, nargs="+", default=[0, 3], help="boost codes in slot order "
                        "(default 0 3)")
    arguments = parser.parse_args()
    if arguments.codes < 2:
        parser.error("--codes must be at least 2")
    run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
