#!/usr/bin/env python3
"""Build and run the calibration logic testbenches."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
# One folder a run, because the tests and a sign-off run can run this bench side by side
BUILD = ROOT / "build" / "logic" / f"run{os.getpid()}"
SOURCES = [ROOT / "rtl" / "rufvga_cal.sv", ROOT / "tb" / "comparator_model.sv"]
RUN_TIMEOUT_S = 600

BENCHES = {
    "rufvga_cal_tb": ["bench_checks", "bench_failures"],
    "rufvga_cal_reset_tb": ["reset_samples", "reset_sequence_errors", "reset_unknown_outputs",
                            "reset_assertion_checks", "reset_assertion_errors",
                            "reset_release_checks", "reset_release_errors"],
}


def stop(reason):
    print(f"run_logic: {reason}", flush=True)
    sys.exit(1)


def compile_bench(name):
    output = BUILD / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", name, "-o", str(output)]
    command += [str(path) for path in SOURCES + [ROOT / "tb" / f"{name}.sv"]]
    print(f"compile {name}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        stop(f"iverilog for {name} did not run: {error}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", flush=True)
    if result.returncode != 0 or not output.is_file():
        stop(f"iverilog failed for {name} (exit {result.returncode})")
    return output


def run_bench(name, image):
    log_path = BUILD / f"{name}.log"
    print(f"run {name}", flush=True)
    lines = []
    try:
        with subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True) as process:
            for line in process.stdout:
                line = line.rstrip("\n")
                lines.append(line)
                print(f"  {line}", flush=True)
            process.wait(timeout=RUN_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        stop(f"vvp for {name} did not run: {error}")
    log_path.write_text("\n".join(lines) + "\n")
    if process.returncode != 0:
        stop(f"vvp failed for {name} (exit {process.returncode}), log in {log_path}")
    return lines


def parse_figures(name, lines):
    figures = {}
    for key in BENCHES[name]:
        pattern = re.compile(rf"^{key} = (\d+)$")
        found = [int(match.group(1)) for match in map(pattern.match, lines) if match]
        if len(found) != 1:
            stop(f"{name} printed {len(found)} '{key}' lines, expected one")
        figures[key] = found[0]
    if not any("$finish called" in line for line in lines):
        stop(f"{name} ended without $finish")

    # Reject reports that contradict their own counts
    reported = sum(figures[key] for key in BENCHES[name] if not key.endswith(("checks", "samples")))
    flagged = any(line.startswith(("FAIL", "UNKNOWN")) for line in lines)
    if flagged and reported == 0:
        stop(f"{name} printed failures but counted none")
    return figures


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    results = {}
    for name in BENCHES:
        image = compile_bench(name)
        results[name] = parse_figures(name, run_bench(name, image))

    bench = results["rufvga_cal_tb"]
    reset = results["rufvga_cal_reset_tb"]

    # Reject a bench that checked nothing
    if bench["bench_checks"] == 0:
        stop("rufvga_cal_tb made no checks")
    if reset["reset_samples"] == 0:
        stop("rufvga_cal_reset_tb took no samples")
    if reset["reset_assertion_checks"] == 0 or reset["reset_release_checks"] == 0:
        stop("rufvga_cal_reset_tb checked no reset assertion or no release")

    failures = (bench["bench_failures"] + reset["reset_sequence_errors"] + reset["reset_assertion_errors"]
                + reset["reset_release_errors"])
    print(f"checks: {bench['bench_checks']} in rufvga_cal_tb, "
          f"{reset['reset_samples']} output samples, {reset['reset_assertion_checks']} assertions and "
          f"{reset['reset_release_checks']} releases in rufvga_cal_reset_tb", flush=True)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['reset_unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
