#!/usr/bin/env python3
"""CPU time of a signoff run's benches"""

import argparse
import json
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

# Kernel stat line of the ngspice process, which each deck writes to stderr at its end
STAT = re.compile(r"^\d+ \(ngspice\) [A-Za-z] ")


class CpuTimeError(Exception):
    pass


def say(text):
    print(f"cpu_time: {text}", file=sys.stderr)


def cpu_seconds(log, ticks):
    """User plus system seconds of one ngspice run, from the stat line in its log."""
    lines = [line for line in log.read_text(errors="replace").splitlines() if STAT.match(line)]
    if not lines:
        raise CpuTimeError(f"{log}: no CPU time line, so the run stopped early or its deck prints none")
    if len(lines) > 1:
        raise CpuTimeError(f"{log}: {len(lines)} CPU time lines, expected 1")

    # utime and stime are fields 14 and 15 of /proc/PID/stat, in clock ticks
    fields = lines[0].split()
    try:
        user, system = int(fields[13]), int(fields[14])
    except (IndexError, ValueError):
        raise CpuTimeError(f"{log}: unreadable CPU time line {lines[0][:80]!r}") from None
    return (user + system) / ticks


def bench_of(folder, run):
    """Bench of a run folder: the folder below spec, after the fault's name for a fault run."""
    parts = run.relative_to(folder).parts
    if "spec" not in parts:
        return "/".join(parts[:1]) or "."
    index = len(parts) - 1 - parts[::-1].index("spec")
    bench = parts[index + 1] if index + 1 < len(parts) else "."
    if parts[:1] == ("faults",) and index >= 2:
        return f"fault {parts[1]}, {bench}"
    return "/".join(parts[:index] + (bench,))


def wall_seconds(command):
    """Wall seconds of a command run, from its command file (written at the start) to the end of its log."""
    log = command.with_suffix("")
    if not log.is_file():
        raise CpuTimeError(f"{log}: missing, so the run's wall time is unknown")
    return log.stat().st_mtime - command.stat().st_mtime


def read_folder(folder, ticks):
    """Runs and seconds of each bench, then the errors met on the way."""
    benches = defaultdict(lambda: {"runs": 0, "seconds": 0.0, "wall": False})
    errors = []

    # Sum the ngspice runs, one deck and its log each
    decks = sorted(folder.rglob("*.sp"))
    deck_folders = {deck.parent for deck in decks}
    for deck in decks:
        bench = benches[bench_of(folder, deck.parent)]
        bench["runs"] += 1
        log = deck.with_suffix(".log")
        try:
            if not log.is_file():
                raise CpuTimeError(f"{deck}: no log {log.name} beside the deck")
            bench["seconds"] += cpu_seconds(log, ticks)
        except CpuTimeError as error:
            errors.append(str(error))

    # Time the command runs that started no ngspice (logic, flow) by the clock
    commands = sorted(folder.rglob("run.log.cmd")) + sorted(folder.rglob("command.log.cmd"))
    runs = deck_folders | {command.parent for command in commands}
    for command in commands:
        run = command.parent
        if run in deck_folders:
            continue

        # Skip a fault's own command, whose bench runs lie below it and are counted there
        if any(run in other.parents for other in runs):
            continue
        name = bench_of(folder, run)
        if name in benches and not benches[name]["wall"]:
            errors.append(f"{run}: a run of {name} that started no ngspice")
            continue
        bench = benches[name]
        bench["wall"] = True
        bench["runs"] += 1
        try:
            bench["seconds"] += wall_seconds(command)
        except CpuTimeError as error:
            errors.append(str(error))
    return dict(benches), errors


def check_seconds(folder):
    report = folder / "report.json"
    if not report.is_file():
        raise CpuTimeError(f"{report}: missing; give --no-report for a signoff sim folder")
    try:
        checks = json.loads(report.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise CpuTimeError(f"{report}: unreadable check times ({error})") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="run folders, such as build/signoff/rufvga")
    parser.add_argument("--no-report", action="store_true",
                        help="read a signoff sim folder, which has no report.json")
    arguments = parser.parse_args()
    ticks = os.sysconf("SC_CLK_TCK")

    errors = []
    total_cpu = total_wall = 0.0
    total_runs = 0
    for folder in arguments.folders:
        say(f"reading {folder}")
        if not folder.is_dir():
            errors.append(f"{folder}: no such run folder")
            continue
        benches, found = read_folder(folder, ticks)
        errors += found
        if not benches:
            errors.append(f"{folder}: no bench runs")
        checks = {}
        if not arguments.no_report:
            try:
                checks = check_seconds(folder)
            except CpuTimeError as error:
                errors.append(str(error))

        # Print the bench table, then signoff's own check times
        print(f"{folder}")
        print(f"  {'bench':<36} {'runs':>5} {'seconds':>10}")
        for name, bench in sorted(benches.items()):
            mark = "  wall time, no ngspice" if bench["wall"] else ""
            print(f"  {name:<36} {bench['runs']:>5} {bench['seconds']:>10.1f}{mark}")
            total_runs += bench["runs"]
            if bench["wall"]:
                total_wall += bench["seconds"]
            else:
                total_cpu += bench["seconds"]
        for name, seconds in checks.items():
            print(f"  check {name}: {seconds:.1f} s wall time, from report.json")

    for error in errors:
        print(f"cpu_time: error: {error}", file=sys.stderr)
    if errors:
        print(f"total not given: {len(errors)} errors")
        return 1
    print(f"total: {total_cpu:.1f} s of ngspice CPU time and {total_wall:.1f} s of wall time "
          f"without ngspice, {total_runs} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
