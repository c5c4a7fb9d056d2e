#!/usr/bin/env python3
"""Input-referred noise per code and the pairs' flicker share."""

import argparse
import math
import re
import sys
from pathlib import Path

# Put the project root on the path, because signoff runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.wrdata import MeasureError, data_path, run  # noqa: E402

TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"


def read_raw(path):
    """Values and units by name of a one-point ASCII rawfile."""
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
    units = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: truncated variable list")
        names.append(fields[1])
        units.append(fields[2])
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
    return dict(zip(names, values)), dict(zip(names, units))


def extracted_pairs(netlist, length, width):
    """Noise-vector prefixes of the pair devices of the amplifier under test, or None for schematics.

    Extraction renumbers the devices and renames the inner nets, so a pair device is found as an nfet
    of the pair's length and width whose gate is not on vss, where the dummies' gates are. The drawn top
    is extracted flat, so its core's devices sit right under xdut; a drawn core alone sits under
    xdut.xcore.
    """
    try:
        lines = netlist.read_text().splitlines()
    except FileNotFoundError:
        return None
    for cell, prefix in (("rufvga", "onoise.m.xdut."), ("rufvga_core", "onoise.m.xdut.xcore.")):
        body = subckt_body(lines, cell)
        devices = [fields for fields in body if len(fields) > 5 and fields[0][0] in "xX"
                   and fields[5].startswith("sky130_fd_pr__")]
        if devices:
            return {f"{prefix}{fields[0].lower()}" for fields in devices
                    if fields[5] == "sky130_fd_pr__nfet_01v8" and f"l={length}" in fields[6:]
                    and f"w={width}" in fields[6:] and fields[2] != "vss"}
        if body:
            return None
    return None


def subckt_body(lines, cell):
    """Fields of each line of a subcircuit, empty when the netlist does not define it."""
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.lower().startswith(f".subckt {cell} "))
    except StopIteration:
        return []
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line.split())
    return body


def input_noise(path, frequency):
    """Input-referred noise density in nV/rtHz at the one point of a rawfile."""
    values, units = read_raw(path)
    if "frequency" not in values:
        raise MeasureError(f"{path}: no frequency")
    if abs(values["frequency"] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{path}: noise at {values['frequency']:.6g} Hz, expected {frequency:.6g} Hz")
    if INPUT not in values:
        raise MeasureError(f"{path}: no vector {INPUT}")
    density = values[INPUT]
    if not density > 0 or not math.isfinite(density):
        raise MeasureError(f"{path}: {INPUT} is {density}, not positive")

    # A run with sqrnoise set writes power densities
    unit = units[INPUT]
    if unit == "voltage^2-density":
        density = math.sqrt(density)
    elif unit != "voltage-density":
        raise MeasureError(f"{path}: {INPUT} is in {unit}, expected a voltage density")
    return density * 1e9


def measure(arguments):
    # Read the input-referred noise of every code
    figures = []
    for code in range(arguments.codes):
        path = data_path(None, arguments.per_code.format(code=code))
        figures.append((f"vn_c{code}_nv", input_noise(path, arguments.frequency)))

    path = data_path(arguments.file, "noise_10mhz.raw")
    values, _ = read_raw(path)
    if TOTAL not in values:
        raise MeasureError(f"{path}: no vector {TOTAL}")
    total = values[TOTAL]
    if not total > 0:
        raise MeasureError(f"{path}: total output noise is {total}, not positive")

    # Sum the flicker terms of the pair devices
    prefixes = extracted_pairs(path.parent / arguments.netlist, arguments.length, arguments.width)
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
    figures += [("pair_flicker_pct", 100 * flicker / total), ("pair_devices", len(terms))]
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Input-referred noise density in nV/rtHz at every code, from one-point noise "
                    "analyses written as ASCII rawfiles, and the flicker noise of the transconductor "
                    "pairs as a percentage of the total output noise power, from a one-point noise "
                    "analysis written with sqrnoise set.")
    parser.add_argument("file", nargs="?", help="rawfile (default noise_10mhz.raw; relative to SIGNOFF_DIR)")
    parser.add_argument("--pair", default=r"^onoise\.m\.xdut\.xcore\..*xgm\.xm[12]\.",
                        help="regular expression for the pair devices' noise vectors")
    parser.add_argument("--netlist", default="cells.spice",
                        help="the run's netlist; an extracted core there is searched by gate net")
    parser.add_argument("--length", default="0.18",
                        help="gate length of the pair devices, as the extracted netlist writes it")
    parser.add_argument("--width", default="12",
                        help="total width of a pair device, as the merged extraction writes it")
    parser.add_argument("--codes", type=int, default=8, help="number of codes (default 8)")
    parser.add_argument("--per-code", default="noise_c{code}.raw",
                        help="rawfile of each code, with {code} for its number (default noise_c{code}.raw)")
    parser.add_argument("--frequency", type=float, default=10e6,
                        help="frequency in Hz of the per-code points (default 10e6)")
    arguments = parser.parse_args()
    if arguments.codes < 1 or "{code}" not in arguments.per_code:
        parser.error("--codes must be at least 1 and --per-code must hold {code}")
    run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
