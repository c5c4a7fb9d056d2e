#!/usr/bin/env python3
"""Share of the input pairs' flicker noise in the output noise."""

import argparse
import math
import re
import sys
from pathlib import Path

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.wrdata import MeasureError, data_path, run  # noqa: E402

TOTAL = "onoise_spectrum"


def read_raw(path):
    """Names and values of a one-point ASCII rawfile."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None

    # Read the header
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII rawfile") from None
    if points != 1:
        raise MeasureError(f"{path}: {points} points, expected one")
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, expected noise densities")

    # Read the names, then the values
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: truncated variable list")
        names.append(fields[1])
    body = lines[index + 1 + count:]
    if len(names) != count or not body or body[0] != "Values:":
        raise MeasureError(f"{path}: truncated variable list")
    fields = " ".join(body[1:]).split()
    if len(fields) != count + 1:
        raise MeasureError(f"{path}: {len(fields) - 1} values for {count} variables, truncated")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not numeric") from None
    return dict(zip(names, values))


def extracted_pairs(netlist, length):
    """Noise-vector prefixes of the pair devices of an extracted core, or None for a schematic core.

    Extraction renumbers the devices and renames the inner nets, so a pair device is found as the
    core's nfet of the pair's length whose gate is not on vss, where the dummies' gates are.
    """
    try:
        lines = netlist.read_text().splitlines()
    except FileNotFoundError:
        return None
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.lower().startswith(".subckt rufvga_core "))
    except StopIteration:
        return None
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line.split())

    # A schematic core holds subcircuits, an extracted one the kit's devices
    devices = [fields for fields in body if len(fields) > 5 and fields[0][0] in "xX"
               and fields[5].startswith("sky130_fd_pr__")]
    if not devices:
        return None
    return {f"onoise.m.xdut.xcore.{fields[0].lower()}" for fields in devices
            if fields[5] == "sky130_fd_pr__nfet_01v8" and f"l={length}" in fields[6:]
            and fields[2] != "vss"}


def measure(arguments):
    path = data_path(arguments.file, "noise_10mhz.raw")
    values = read_raw(path)
    if TOTAL not in values:
        raise MeasureError(f"{path}: no vector {TOTAL}")
    total = values[TOTAL]
    if not total > 0:
        raise MeasureError(f"{path}: total output noise is {total}, not positive")

    # Sum the flicker terms of the pair devices
    prefixes = extracted_pairs(path.parent / arguments.netlist, arguments.length)
    if prefixes is None:
        pattern = re.compile(arguments.pair)
        terms = [value for name, value in values.items()
                 if name.endswith(".1overf") and pattern.search(name)]
    else:
        terms = [value for name, value in values.items()
                 if name.endswith(".1overf") and name.split(".msky130")[0] in prefixes]
    if not terms:
        raise MeasureError(f"{path}: no flicker term matches {arguments.pair}")
    if any(value < 0 or not math.isfinite(value) for value in terms):
        raise MeasureError(f"{path}: a flicker term is negative or not finite")
    flicker = sum(terms)
    if flicker > total * (1 + 1e-9):
        raise MeasureError(f"{path}: flicker terms exceed the total output noise")
    return [("pair_flicker_pct", 100 * flicker / total), ("pair_devices", len(terms))]


def main():
    parser = argparse.ArgumentParser(
        description="Flicker noise of the transconductor pairs as a percentage of the total output "
                    "noise power, from a one-point noise analysis written as an ASCII rawfile with "
                    "sqrnoise set.")
    parser.add_argument("file", nargs="?", help="rawfile (default noise_10mhz.raw; relative to SIGNOFF_DIR)")
    parser.add_argument("--pair", default=r"^onoise\.m\.xdut\.xcore\..*xgm\.xm[12]\.",
                        help="regular expression for the pair devices' noise vectors")
    parser.add_argument("--netlist", default="cells.spice",
                        help="the run's netlist; an extracted core there is searched by gate net")
    parser.add_argument("--length", default="0.18",
                        help="gate length of the pair devices, as the extracted netlist writes it")
    arguments = parser.parse_args()
    run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
