#!/usr/bin/env python3
"""Extracted capacitance of the core's port nets, from the pex netlist.

With --wiring, write the top's own output wiring (the top's extracted capacitance on outp and outn less
the core's) as a subcircuit, for decks that assemble the amplifier from its blocks."""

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


def read_caps(path):
    """Every capacitor added to both of its nets."""
    total = collections.Counter()
    coupling = collections.defaultdict(collections.Counter)
    with open(path) as netlist:
        for line in netlist:
            if not line.startswith("C"):
                continue
            _, first, second, value = line.split()[:4]
            femto = farads(value) * 1e15
            total[first] += femto
            total[second] += femto
            coupling[first][second] += femto
            coupling[second][first] += femto
    return total, coupling


def write_wiring(path, femto):
    """The top's output wiring as grounded capacitors."""
    if min(femto.values()) <= 0:
        raise SystemExit(f"net_caps: error: no wiring of the top on the outputs: {femto}")
    lines = ["* rufvga output wiring of the drawn top: written by layout/net_caps.py, not by hand",
             ".subckt rufvga_wiring outp outn vss"]
    lines += [f"cw{net} {net} vss {femto[net]:.2f}f" for net in ("outp", "outn")]
    lines.append(".ends rufvga_wiring")
    with open(path, "w") as output:
        output.write("\n".join(lines) + "\n")
    print(f"net_caps: wrote {path} (outp {femto['outp']:.1f} fF, outn {femto['outn']:.1f} fF)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?",
                        default="build/layout/rufvga_core.spice",
                        help="extracted netlist of the core")
    parser.add_argument("--top", type=int, default=0, help="list the largest couplings of each net")
    parser.add_argument("--wiring", nargs=2, metavar=("CORE", "OUTPUT"),
                        help="core's extracted netlist, and the wiring subcircuit to write")
    arguments = parser.parse_args()

    total, coupling = read_caps(arguments.netlist)
    if arguments.wiring:
        core, _ = read_caps(arguments.wiring[0])
        write_wiring(arguments.wiring[1], {net: total[net] - core[net] for net in ("outp", "outn")})
        return 0

    # Print each net against its budget
    print(f"{'net':6} {'fF':>7} {'budget':>7}")
    for net, budget in BUDGET.items():
        print(f"{net:6} {total[net]:7.1f} {budget:7d}")
        for other, femto in coupling[net].most_common(arguments.top):
            print(f"       {other:24} {femto:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
