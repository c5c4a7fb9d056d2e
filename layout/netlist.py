#!/usr/bin/env python3
"""Simulation netlist of the drawn core from Magic's merged extraction."""

import argparse
import re
import sys
from pathlib import Path

SIZE = re.compile(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)([a-zA-Z]*)")


class NetlistError(Exception):
    pass


def schematic_ports(path, cell):
    """Port order of the cell's .subckt line in its schematic."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise NetlistError(f"{path}: no .subckt {cell}")


def unmerge(line):
    """Turn M copies of one finger into one device of M fingers, as the schematic writes it.

    The kit scales each device's mismatch by its own width, so M copies of a finger would share one
    draw of one finger's sigma.
    """
    fields = line.split()
    copies = [field for field in fields if field.upper().startswith("M=")]
    if not copies:
        return line
    count = int(copies[0][2:])
    kept = [field for field in fields if not field.upper().startswith("M=")]
    if not fields[5].startswith("sky130_fd_pr__") or "fet" not in fields[5]:
        raise NetlistError(f"merged device that is not a MOS: {line}")
    if any(field.startswith("nf=") for field in kept):
        raise NetlistError(f"merged device with fingers already: {line}")
    text = " ".join(kept)
    text = SIZE.sub(lambda match: f"{match.group(1)}={float(match.group(2)) * count:.6g}{match.group(3)}", text)
    return f"{text} nf={count}"


def convert(extracted, ports, cell):
    """The cell's netlist in the schematic's port order; a dummy with every terminal on one net
    is dropped, as LVS drops it, because Magic merges dummies of unequal widths into fractions."""
    lines = extracted.splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(header) != 1 or lines[header[0]].split()[1] not in (cell, f"{cell}_flat"):
        raise NetlistError(f"expected one .subckt {cell}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends: the extraction is truncated")

    # Check that every port is a labelled net of the layout
    nets = set()
    for line in lines:
        if line[:1] == "C":
            nets.update(line.split()[1:3])
        elif line[:1] == "X":
            for field in line.split()[1:]:
                if "=" in field or field.startswith("sky130_"):
                    break
                nets.add(field)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"ports with no net in the layout: {' '.join(missing)}")

    out = [f"* {cell}, extracted by Magic with parallel fingers merged; written by layout/netlist.py"]
    for index, line in enumerate(lines):
        if index == header[0]:
            out.append(f".subckt {cell} {' '.join(ports)}")
        elif line.startswith("X"):
            if len(set(line.split()[1:5])) == 1:
                continue
            out.append(unmerge(line))
        elif line.startswith("*"):
            continue
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's netlist")
    parser.add_argument("schematic", help="schematic that gives the port order")
    parser.add_argument("output")
    parser.add_argument("--cell", default="rufvga_core")
    arguments = parser.parse_args()
    try:
        ports = schematic_ports(arguments.schematic, arguments.cell)
        text = convert(Path(arguments.extracted).read_text(), ports, arguments.cell)
    except (NetlistError, FileNotFoundError, ValueError, IndexError) as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    devices = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"netlist: wrote {arguments.output} ({devices} devices, {len(ports)} ports)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
