#!/usr/bin/env python3
"""Loop gain by Tian's method."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.wrdata import MeasureError, data_path, first_fall, read, run  # noqa: E402

PROBE = """\
A probe is placed in one wire of the loop. Node a is driven by the loop
output and node b feeds the loop input. The deck contains

    vtian a b dc 0 ac 1      (ac 0 in the current run)
    itian 0 a dc 0 ac 0      (ac 1 in the current run)

and writes the complex vectors v(a) and i(vtian) in each run. ngspice counts
i(vtian) from a to b through the source, which is the direction of the loop.
T is then the return ratio, positive at DC for negative feedback, as in
"Striving for small-signal stability" (IEEE Circuits and Devices Magazine,
2001).

A common-mode loop that runs through two wires gets a probe in each, both
driven alike, and the deck writes both nodes and both currents. The mean of
the two voltages and the mean of the two currents then form one probe with
unit injections on the common mode, while the differential path stays
closed. The differential part that mismatch adds to each side cancels in the
means. One side alone carries it, and can read a stable loop as positive
feedback.

T is then the common-mode loop gain. It equals the return ratio of the
common-mode amplifier when the loop input senses and loads the two wires
alike, whatever the difference on the driving side. When both sides differ,
the differential excursion leaks into the sensed common mode. That caps the
level at low frequency, near the inverse of the product of the two relative
mismatches, and moves the crossover little.
"""


def load(path, arguments):
    wave = read(path, "frequency")
    frequency = wave.scale
    if frequency[-1] < arguments.fstop * (1 - 1e-6):
        raise MeasureError(f"{path}: sweep ends at {frequency[-1]:.6g} Hz before the stop "
                           f"frequency {arguments.fstop:.6g} Hz")

    # Take the mean over the probes
    voltage = np.mean([wave.vector(name, "complex") for name in arguments.voltage], axis=0)
    current = np.mean([wave.vector(name, "complex") for name in arguments.current], axis=0)
    return frequency, voltage, current


def tian(v1, i1, v2, i2):
    """Return ratio from run 1 (voltage injection) and run 2 (current injection)."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def measure(arguments):
    voltage_path = data_path(arguments.voltage_run, "cmfb_v.dat")
    current_path = data_path(arguments.current_run, "cmfb_i.dat")
    frequency, v1, i1 = load(voltage_path, arguments)
    other, v2, i2 = load(current_path, arguments)

    # Match the two sweeps
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6, atol=0):
        raise MeasureError(f"{voltage_path} and {current_path} hold different sweeps")

    # Compute T and its level
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = tian(v1, i1, v2, i2)
        level = 20 * np.log10(np.abs(loop))
    if not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain is not finite, the probe runs are degenerate")
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # Check the loop at the lowest frequency
    if level[0] <= 0:
        raise MeasureError(f"|T| is {10 ** (level[0] / 20):.3g} at {frequency[0]:.6g} Hz, there is no loop")
    if abs(phase[0]) > 90:
        raise MeasureError(f"T has phase {phase[0]:.1f} degrees at {frequency[0]:.6g} Hz, "
                           "the loop is positive feedback")

    # Find the crossover
    crossover = first_fall(frequency, level, frequency[0], 0.0)
    if crossover is None:
        raise MeasureError(f"|T| stays above 1 up to {frequency[-1]:.6g} Hz")
    margin = 180 + float(np.interp(math.log10(crossover), np.log10(frequency), phase))

    # Wrap the margin into -180 to 180 degrees
    # A loop closed around this one can make the phase rise past 180 degrees, which unwrapped
    # would read as a margin above 360 degrees.
    margin = (margin + 180) % 360 - 180

    return [
        ("ugf_mhz", crossover / 1e6),
        ("pm_deg", margin),
        ("dc_gain_db", float(level[0])),
    ]


def main():
    parser = argparse.ArgumentParser(
        description="Unity-gain frequency, phase margin and low-frequency gain of a loop "
                    "from the two AC runs of Tian's probe.",
        epilog=PROBE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("voltage_run", nargs="?", help="run with the probe voltage source at ac 1 "
                        "(default cmfb_v.dat; relative to SIGNOFF_DIR)")
    parser.add_argument("current_run", nargs="?", help="run with the probe current source at ac 1 "
                        "(default cmfb_i.dat)")
    parser.add_argument("--fstop", type=float, default=10e9,
                        help="stop frequency in Hz that both sweeps must reach (default 10e9)")
    parser.add_argument("--voltage", nargs="+", default=["vprobep", "vproben"],
                        help="probe node voltage vectors, one for each probe (default vprobep vproben)")
    parser.add_argument("--current", nargs="+", default=["iprobep", "iproben"],
                        help="probe current vectors, in the same order (default iprobep iproben)")
    arguments = parser.parse_args()
    if len(arguments.voltage) != len(arguments.current):
        parser.error("--voltage and --current must name the same number of probes")
    run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
