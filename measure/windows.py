#!/usr/bin/env python3
"""Gain and offset from transient windows."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.wrdata import MeasureError, data_path, read, run  # noqa: E402

SETTLED = 0.3
MIN_STEP_V = 1e-3


def window_mean(wave, values, start, stop, label):
    """Time average of values over [start, stop], trapezoidal on the raw samples."""
    time = wave.scale
    if not stop > start:
        raise MeasureError(f"{label}: window {start:.6g} s to {stop:.6g} s is empty")
    tolerance = 1e-7 * max(abs(stop), stop - start)
    if start < time[0] - tolerance:
        raise MeasureError(f"{wave.path}: data starts at {time[0]:.6g} s, after the {label} window "
                           f"at {start:.6g} s")
    if stop > time[-1] + tolerance:
        raise MeasureError(f"{wave.path}: data ends at {time[-1]:.6g} s, before the end of the "
                           f"{label} window at {stop:.6g} s")
    start = max(start, time[0])
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{wave.path}: fewer than two samples in the {label} window")
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return area / (stop - start)


def settled_mean(wave, values, start, length, label):
    """Average over the last 30 % of a window."""
    return window_mean(wave, values, start + (1 - SETTLED) * length, start + length, label)


def check_slots(arguments):
    if not arguments.slot > 0:
        raise MeasureError(f"slot {arguments.slot:.6g} s is not positive")
    if arguments.codes < 1:
        raise MeasureError("at least one code is needed")


def measure_gain(arguments):
    check_slots(arguments)
    wave = read(data_path(arguments.file, "whole.dat"), "time")
    vin = wave.vector("vin")
    vout = wave.vector("vout")
    half = arguments.slot / 2

    gains = []
    errors = []
    for code in range(arguments.codes):
        nominal = code + 1
        start = arguments.start + code * arguments.slot

        # Average the shorted and the stepped half
        label = f"code {code}"
        vin_short = settled_mean(wave, vin, start, half, f"{label} shorted")
        vout_short = settled_mean(wave, vout, start, half, f"{label} shorted")
        vin_step = settled_mean(wave, vin, start + half, half, f"{label} step")
        vout_step = settled_mean(wave, vout, start + half, half, f"{label} step")

        # Check the step and the sign
        step = vin_step - vin_short
        if abs(step) < MIN_STEP_V:
            raise MeasureError(f"{label}: input step {step * 1e3:.3g} mV is below 1 mV")
        gain = (vout_step - vout_short) / step
        if gain <= 0:
            raise MeasureError(f"{label}: gain {gain:.4g} V/V is not positive, "
                               "the differential inputs or outputs are swapped")
        gains.append(gain)
        errors.append(abs(20 * math.log10(gain / nominal)))

    figures = [(f"gain_c{code}_vv", value) for code, value in enumerate(gains)]
    figures.append(("gain_err_db", max(errors)))
    return figures


def measure_offset(arguments):
    check_slots(arguments)
    wave = read(data_path(arguments.file, "cal.dat"), "time")
    vout = wave.vector("vout")
    top = arguments.codes

    # Read the untrimmed output at the top gain
    raw_start, raw_stop = arguments.raw
    raw = window_mean(wave, vout, raw_start, raw_stop, "raw")
    figures = [("offset_raw_mv", abs(raw) / top * 1e3)]

    # Read each code after calibration
    offsets = []
    for code in range(arguments.codes):
        start = arguments.start + code * arguments.slot
        average = settled_mean(wave, vout, start, arguments.slot, f"code {code}")
        offsets.append(abs(average) / (code + 1) * 1e3)
    figures.append(("offset_cal_mv", offsets[-1]))
    figures += [(f"offset_c{code}_mv", value) for code, value in enumerate(offsets[:-1])]
    return figures


def window(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected T0:T1 in seconds, got {text!r}") from None
    return start, stop


def main():
    parser = argparse.ArgumentParser(description="Figures from windows of a transient.")
    commands = parser.add_subparsers(dest="command", required=True)

    gain = commands.add_parser(
        "gain", description="Gain per code from a transient where code k holds "
        "[start + k*slot, start + (k+1)*slot), with the input shorted in the first half and "
        "stepped in the second. vin and vout are averaged over the last 30 % of each half. "
        "gain_err_db is the largest |20 log10(gain / N)| with N = k + 1.")
    gain.add_argument("file", nargs="?", help="wrdata file with time, vin and vout "
                      "(default whole.dat; relative to SIGNOFF_DIR)")

    offset = commands.add_parser(
        "offset", description="Input-referred offset, taken as the average vout divided by the "
        "nominal gain N = k + 1 of code k. Code k holds slot k with the input shorted, averaged "
        "over its last 30 %. The raw window is read at the top code, so it is divided by the "
        "number of codes (8). offset_cal_mv is the top code and offset_cK_mv the others, all "
        "magnitudes in mV.")
    offset.add_argument("file", nargs="?", help="wrdata file with time and vout "
                        "(default cal.dat; relative to SIGNOFF_DIR)")
    offset.add_argument("--raw", type=window, required=True, metavar="T0:T1",
                        help="window in s of the untrimmed output at the top gain")

    for command in (gain, offset):
        command.add_argument("--start", type=float, required=True, help="start of code 0 in s")
        command.add_argument("--slot", type=float, required=True, help="length of one code in s")
        command.add_argument("--codes", type=int, default=8, help="number of codes (default 8)")

    arguments = parser.parse_args()
    measurement = measure_gain if arguments.command == "gain" else measure_offset
    run(lambda: measurement(arguments))


if __name__ == "__main__":
    main()
