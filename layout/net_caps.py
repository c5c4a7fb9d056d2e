#!/usr/bin/env python3
"""Extracted capacitance of the core's port nets, from the pex netlist."""

import argparse
import collections
import sys

BUDGET = {"outp": 25, "outn": 25, "inp": 20, "inn": 20, "vcm": 20,
          "vbn": 30, "vbnc": 30, "vbp": 30, "vbpc": 30}


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def farads(value):
    """A SPICE capacitance, with or without a scale suffix."""
    if value[-1].lower() in SCALE:
        return float(value[:-1]) * SCALE[value[-1].lower()]
    return float(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?",
                        default="build/layout/rufvga_core.spice",
                        help="extracted netlist of the core")
    parser.add_argument("--top", type=int, default=0, help="list the largest couplings of each net")
    arguments = parser.parse_args()

    # Add every capacitor to both of its nets
    total = collections.Counter()
    coupling = collections.defaultdict(collections.Counter)
    with open(arguments.netlist) as netlist:
        for line in netlist:
            if not line.startswith("C"):
                continue
            _, first, second, value = line.split()[:4]
            femto = farads(value) * 1e15
            total[first] += femto
            total[second] += femto
            coupling[first][second] += femto
            coupling[second][first] += femto

    # Print each net against its budget
    print(f"{'net':6} {'fF':>7} {'budget':>7}")
    for net, budget in BUDGET.items():
        print(f"{net:6} {total[net]:7.1f} {budget:7d}")
        for other, femto in coupling[net].most_common(arguments.top):
            print(f"       {other:24} {femto:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
