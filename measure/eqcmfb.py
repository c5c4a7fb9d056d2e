#!/usr/bin/env python3
"""Equaliser common-mode loop gains, one Tian probe pair a loop."""

import argparse
import sys
from pathlib import Path

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import loopgain  # noqa: E402
from measure.wrdata import MeasureError, run  # noqa: E402

LOOPS = ("out", "bp", "lp")


def measure(arguments):
    figures = []
    margins = []
    for loop in arguments.loops:
        # Read this loop's two probe runs, with the other loops closed
        probe = argparse.Namespace(
            voltage_run=arguments.pattern.format(loop=loop, run="v"),
            current_run=arguments.pattern.format(loop=loop, run="i"),
            fstop=arguments.fstop, voltage=["vprobep", "vproben"], current=["iprobep", "iproben"])
        try:
            results = dict(loopgain.measure(probe))
        except MeasureError as error:
            raise MeasureError(f"{loop} loop: {error}") from None

        # Name the figures after the loop
        figures += [(f"ugf_{loop}_mhz", results["ugf_mhz"]),
                    (f"pm_{loop}_deg", results["pm_deg"]),
                    (f"dc_gain_{loop}_db", results["dc_gain_db"])]
        margins.append(results["pm_deg"])
    figures.append(("pm_deg", min(margins)))
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Unity-gain frequency, phase margin and low-frequency gain of every common-mode "
                    "loop from its two AC runs of Tian's probe, and the worst phase margin as pm_deg. "
                    "Each file holds vprobep, vproben, iprobep and iproben, as in loopgain.py.")
    parser.add_argument("--loops", nargs="+", default=list(LOOPS),
                        help="loop names, which name the figures (default out bp lp)")
    parser.add_argument("--pattern", default="eq_cmfb_{loop}_{run}.dat",
                        help="data file of a loop's run, with {loop} and {run} (v or i), relative to "
                             "SIGNOFF_DIR (default eq_cmfb_{loop}_{run}.dat)")
    parser.add_argument("--fstop", type=float, default=10e9,
                        help="stop frequency in Hz that every sweep must reach (default 10e9)")
    arguments = parser.parse_args()
    if "{loop}" not in arguments.pattern or "{run}" not in arguments.pattern:
        parser.error("--pattern must hold {loop} and {run}")
    if len(set(arguments.loops)) != len(arguments.loops):
        parser.error("--loops must name each loop once")
    run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
