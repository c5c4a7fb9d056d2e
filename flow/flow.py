#!/usr/bin/env python3
"""Stock flow and routed timing of rufvga_cal."""

import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

from flow_reports import ReportError, count_antennas, count_klayout_drc, count_route_drc, figures, read_timing

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
DESIGN = "rufvga_cal"
FLOW_TIMEOUT_S = 600
TIMING_TIMEOUT_S = 120


class FlowError(Exception):
    pass


def say(message):
    print(f"flow: {message}", flush=True)


def run_logged(command, log_path, timeout, environment=None, echo=None):
    """Run a command in its own process group, keep its output in log_path, and stop it at timeout."""
    lines = []

    def copy(stream, log):
        for line in stream:
            log.write(line)
            lines.append(line)
            message = echo(line) if echo else None
            if message:
                say(message)

    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, start_new_session=True)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
        reader = threading.Thread(target=copy, args=(process.stdout, log), daemon=True)
        reader.start()
        try:
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # The group holds the tools that make started, so it is ended as a whole.
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, log in {log_path}") from None
        finally:
            reader.join(timeout=30)
    if process.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} ... failed (exit {process.returncode}), log in {log_path}")
    return "".join(lines)


def stage(line):
    """The name of a flow step from the line that starts it."""
    match = re.match(r"Running (\S+), stage (\S+)", line) or re.search(r"synth\.sh \S+/(\S+\.tcl) \S+/(\w+)\.log", line)
    if match:
        return f"stage {match.group(2)} ({match.group(1)})"
    if "klayout.sh" in line and "design_name=" in line:
        return "stage 6_1_merge (KLayout)"
    if "klayout.sh" in line and "in_gds=" in line:
        return "stage 6_drc (KLayout, one thread)"
    return None


def make_command(work, *goals, drc_deck=None):
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    if drc_deck:
        command.append(f"KLAYOUT_DRC_FILE={drc_deck}")
    return command + list(goals)


def flow_settings(work):
    """Variables of the flow as config.mk and the platform set them."""
    names = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE", "RESULTS_DIR", "REPORTS_DIR",
             "LOG_DIR", "KLAYOUT_DRC_FILE"]
    output = run_logged(make_command(work, *[f"print-{name}" for name in names]) + ["-s"],
                        work / "settings.log", 120)
    settings = {}
    for line in output.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            settings[name] = value.strip()
    for name in names:
        if not settings.get(name):
            raise FlowError(f"the flow gives no {name}")
    if settings["CORNERS"].split() != ["slow", "fast"]:
        raise FlowError(f"CORNERS is '{settings['CORNERS']}', expected 'slow fast'")
    return settings


def one_thread_deck(settings, work):
    """A run-time copy of the platform's DRC deck on one thread.

    The stock deck asks for four threads, while the flow shares the machine with ngspice."""
    source = Path(settings["KLAYOUT_DRC_FILE"])
    text = source.read_text()
    if len(re.findall(r"^threads\(\d+\)$", text, re.MULTILINE)) != 1:
        raise FlowError(f"{source}: expected one threads() line")
    deck = work / "drc_one_thread.lydrc"
    deck.write_text(re.sub(r"^threads\(\d+\)$", "threads(1)", text, flags=re.MULTILINE))
    return deck


def time_corner(settings, work, corner):
    libraries = settings[f"{corner.upper()}_LIB_FILES"].split()
    if len(libraries) != 1 or not Path(libraries[0]).is_file():
        raise FlowError(f"{corner}: expected one Liberty file, found {libraries}")
    results = Path(settings["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} missing")

    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIB=libraries[0], FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=settings["SDC_FILE"])
    output = run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING_SCRIPT)],
                        work / f"timing_{corner}.log", TIMING_TIMEOUT_S, environment)
    return read_timing(output, corner)


def main():
    if len(sys.argv) > 1:
        out = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise FlowError("give an output folder, or run under signoff with SIGNOFF_DIR set")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # Start from an empty work folder
    work = (out / "orfs").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.monotonic()

    # Run the flow and the platform's DRC
    settings = flow_settings(work)
    deck = one_thread_deck(settings, work)
    say(f"running the stock flow into {work}")
    run_logged(make_command(work, "finish", "drc", drc_deck=deck), work / "flow.log", FLOW_TIMEOUT_S, echo=stage)
    say(f"flow done in {time.monotonic() - start:.0f} s")

    # Count violations
    reports = Path(settings["REPORTS_DIR"])
    logs = Path(settings["LOG_DIR"])
    route = count_route_drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antennas = count_antennas(reports / "drt_antennas.log", logs / "5_2_route.log")
    klayout = count_klayout_drc(reports / "6_drc.lyrdb", DESIGN)

    # Time the routed block at each corner alone
    slacks = {}
    for corner in ("slow", "fast"):
        say(f"timing the routed block at the {corner} corner")
        slacks[corner] = time_corner(settings, work, corner)
    say(f"done in {time.monotonic() - start:.0f} s")

    for name, value in figures(route, antennas, klayout, slacks).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
