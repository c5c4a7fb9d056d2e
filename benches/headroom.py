#!/usr/bin/env python3
"""Headroom of the amplifier's devices, on the schematic."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.ngspice import SPICEINIT, VOIDING  # noqa: E402

DECK = ROOT / "benches" / "headroom.sp"
KIT_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PROBE = re.compile(r"^probe\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class HeadroomError(Exception):
    pass


def subckts_defined(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def subckts_used(text):
    """Subcircuit names of the x lines, the last word that is not a parameter."""
    used = set()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if names:
            used.add(names[-1].lower())
    return used


def gather(path, seen=None):
    """The text of a file and of every file that it includes, relative paths from its own folder."""
    seen = seen if seen is not None else set()
    path = path.resolve()
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise HeadroomError(f"{path}: included file is missing")
    text = path.read_text()
    parts = [text]
    for name in re.findall(r"^\s*\.include\s+(\S+)", text, re.M | re.I):
        name = name.strip("'\"")
        target = Path(name) if Path(name).is_absolute() else path.parent / name
        parts.append(gather(target, seen))
    return "\n".join(parts)


def leaf_includes(deck_text, cells):
    """Schematic files of the blocks that the deck uses and does not define."""
    includes = []
    text = deck_text
    for _ in range(20):
        missing = sorted(name for name in subckts_used(text) - subckts_defined(text)
                         if (cells / f"{name}.spice").is_file())
        if not missing:
            return includes
        for name in missing:
            path = cells / f"{name}.spice"
            includes.append(path)
            text += "\n" + gather(path)
    raise HeadroomError("schematic includes do not close after 20 rounds")


def write_deck(folder, header, pdk_root):
    """Write the run deck: title, corner header, kit cells, schematics, then the bench."""
    body = DECK.read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    kit = Path(pdk_root) / "sky130A" / KIT_CELLS
    if not kit.is_file():
        raise HeadroomError(f"{kit}: kit standard cells are missing")

    expanded = rest
    for name in re.findall(r"^\s*\.include\s+(\S+)", rest, re.M | re.I):
        expanded += "\n" + gather(Path(name))
    leaves = leaf_includes(expanded, ROOT / "cells")

    lines = [title, f".include {header}", f".include {kit}"]
    lines += [f".include {path}" for path in leaves]
    deck = folder / "headroom.sp"
    deck.write_text("\n".join(lines) + "\n" + rest)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return deck


def parse(log):
    """Smallest |Vds| - |Vdsat| in mV and its device, from the probe lines of a run log."""
    for line in log.splitlines():
        if VOIDING.search(line):
            raise HeadroomError(f"ngspice: {line.strip()}")

    margins = {}
    for line in log.splitlines():
        if not line.startswith("probe"):
            continue
        match = PROBE.match(line)
        if not match:
            raise HeadroomError(f"garbled probe line: {line!r}")
        swing, device, vds, vdsat = match.groups()
        try:
            vds, vdsat = float(vds), float(vdsat)
        except ValueError:
            raise HeadroomError(f"probe of {device} is not a number: {line!r}") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise HeadroomError(f"probe of {device} is not finite: {line!r}")
        if vdsat == 0:
            raise HeadroomError(f"probe of {device} reads Vdsat 0, so it reached no transistor")
        key = (swing, device)
        if key in margins:
            raise HeadroomError(f"{device} at {swing} probed twice")
        margins[key] = abs(vds) - abs(vdsat)

    # Every device must be probed at both signs of the swing
    swings = sorted({swing for swing, _ in margins})
    if len(swings) != 2:
        raise HeadroomError(f"probes at {len(swings)} swings, expected 2")
    devices = [{device for swing, device in margins if swing == side} for side in swings]
    if not devices[0] or devices[0] != devices[1]:
        raise HeadroomError("the two swings probed different devices")

    (swing, device), worst = min(margins.items(), key=lambda item: item[1])
    return worst * 1e3, device, swing, len(devices[0])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    program = shutil.which("ngspice")
    try:
        if program is None:
            raise HeadroomError("ngspice is not on PATH")
        if not header.is_file():
            raise HeadroomError(f"{header}: corner header is missing")

        # Write and run the deck
        print(f"headroom: writing {folder / 'headroom.sp'}", file=sys.stderr)
        deck = write_deck(folder, header, pdk_root)
        print("headroom: running ngspice on one thread", file=sys.stderr)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
        completed = subprocess.run([program, "-b", deck.name], cwd=folder, env=environment,
                                   capture_output=True, text=True, timeout=600)
        log = completed.stdout + completed.stderr
        (folder / "headroom.log").write_text(log)
        if completed.returncode != 0:
            raise HeadroomError(f"ngspice exited with {completed.returncode}; see {folder / 'headroom.log'}")

        # Read the probes
        headroom, device, swing, count = parse(log)
    except HeadroomError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except subprocess.TimeoutExpired:
        print("error: ngspice ran past 600 s", file=sys.stderr)
        return 1

    print(f"headroom: {count} devices at each sign of the swing")
    print(f"worst device: {device} at a differential input of {float(swing) * 1e3:+.0f} mV")
    print(f"headroom_mv = {headroom:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
