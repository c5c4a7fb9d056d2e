"""CPU time of a signoff run's benches"""

import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

TICKS = os.sysconf("SC_CLK_TCK")
SCRIPT = ROOT / "doc" / "cpu_time.py"

DECK = """* cpu line after a failed measure
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.option klu
.control
set num_threads=1
tran 1n 20u
meas tran never when v(b)=5
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
"""


def stat_line(user_ticks, system_ticks, pid=4242):
    """A /proc/PID/stat line of an ngspice process with the given user and system ticks."""
    fields = [str(pid), "(ngspice)", "S", "1", pid, pid, "0", "-1", "4194304", "2262", "0", "0", "0",
              user_ticks, system_ticks, "0", "0", "20", "0", "1", "0", "94654", "24043520", "4298"]
    return " ".join(map(str, fields))


def ngspice_log(user_ticks, system_ticks):
    return ("Circuit: * bench\n\nNo. of Data Rows : 401\nvocm_v = 1.0995\n"
            + stat_line(user_ticks, system_ticks) + "\n")


def write_run(folder, bench, run, logs):
    """One run folder with a deck and a log for each entry of logs; a plain bench's deck is run.sp."""
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    command = "run.log.cmd" if "run" in logs else "command.log.cmd"
    (path / command).write_text(f"cd {path}\n")
    for stem, text in logs.items():
        (path / f"{stem}.sp").write_text("* deck\n.end\n")
        if text is not None:
            (path / f"{stem}.log").write_text(text)
    return path


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "rufvga"

    # Write two plain runs, one command run with two decks and one without ngspice
    write_run(folder, "ac", "tt", {"run": ngspice_log(10 * TICKS, 2 * TICKS)})
    write_run(folder, "ac", "tt_vdd_1.9", {"run": ngspice_log(20 * TICKS, TICKS // 2)})
    write_run(folder, "model", "tt", {"amplifier": ngspice_log(30 * TICKS, 0),
                                      "model": ngspice_log(TICKS, 0)})
    logic = folder / "spec" / "logic" / "tt"
    logic.mkdir(parents=True)
    (logic / "command.log.cmd").write_text("cd . && python3 tb/run_logic.py\n")
    (logic / "command.log").write_text("failures = 0\n")
    os.utime(logic / "command.log.cmd", (1000.0, 1000.0))
    os.utime(logic / "command.log", (1012.5, 1012.5))

    # Give signoff's report its check times
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 96.0, "items": []}}}))
    return folder


def run(*arguments):
    print(f"running cpu_time.py {' '.join(map(str, arguments))}")
    completed = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                               capture_output=True, text=True, timeout=60)
    print(completed.stdout + completed.stderr)
    return completed


def row(text, bench):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [bench])


def test_sums_each_bench(run_folder):
    completed = run(run_folder)
    assert completed.returncode == 0
    assert row(completed.stdout, "ac")[1:] == ["2", "32.5"]
    assert row(completed.stdout, "model")[1:] == ["2", "31.0"]
    assert row(completed.stdout, "logic")[1:4] == ["1", "12.5", "wall"]
    assert "check spec: 96.0 s wall time" in completed.stdout
    assert "total: 63.5 s of ngspice CPU time and 12.5 s of wall time without ngspice, 5 runs" in completed.stdout


def test_fault_runs_by_name(run_folder):
    # Write a fault's own command, with its rerun of the ac bench below it
    fault = run_folder / "faults" / "swapped_select"
    write_run(fault / "run", "ac", "tt", {"run": ngspice_log(4 * TICKS, 0)})
    (fault / "run.log.cmd").write_text("cd . && signoff\n")
    (fault / "run.log").write_text("caught\n")
    completed = run(run_folder)
    assert completed.returncode == 0
    lines = completed.stdout.splitlines()
    assert next(line for line in lines if "fault swapped_select, ac" in line).split()[-2:] == ["1", "4.0"]
    assert "total: 67.5 s of ngspice CPU time and 12.5 s of wall time without ngspice, 6 runs" in completed.stdout


def test_missing_cpu_line_fails(run_folder):
    write_run(run_folder, "hd3", "tt", {"run": "Circuit: * bench\nError: measure failed\n"})
    completed = run(run_folder)
    assert completed.returncode != 0
    assert "no CPU time line" in completed.stderr
    assert "total:" not in completed.stdout


def test_missing_log_fails(run_folder):
    write_run(run_folder, "model", "ss_hot", {"amplifier": ngspice_log(TICKS, 0), "model": None})
    completed = run(run_folder)
    assert completed.returncode != 0
    assert "no log model.log" in completed.stderr


def test_missing_report_fails(run_folder):
    (run_folder / "report.json").unlink()
    assert run(run_folder).returncode != 0
    completed = run(run_folder, "--no-report")
    assert completed.returncode == 0
    assert "total: 63.5 s" in completed.stdout


def test_reads_the_line_of_a_deck(tmp_path):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")

    # Run a deck that ends as the benches do, after a measure that fails
    folder = tmp_path / "sim" / "spec" / "rc" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    completed = subprocess.run([program, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                               timeout=120)
    log = completed.stdout + completed.stderr
    (folder / "run.log").write_text(log)
    assert "failed" in log

    result = run(tmp_path / "sim", "--no-report")
    assert result.returncode == 0
    assert row(result.stdout, "rc")[1] == "1"
