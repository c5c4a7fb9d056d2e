"""Tables of several signoff sim runs."""

import subprocess
import sys

import pytest

from conftest import ROOT
from sweeps.spec_table import TableError, build, read_table

HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")


def run_folder(base, name, rows, netlist="schematic"):
    """A signoff sim --out folder with a spec table and values."""
    spec = base / name / "spec"
    spec.mkdir(parents=True)
    spec.joinpath("table.md").write_text(HEADER + "".join(
        f"| {about} | {limit} | {worst} | {unit} | {name} | {worst} | {worst} | {status} |\n"
        for about, limit, worst, unit, status in rows))
    spec.joinpath("values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"r,{name},{row[2]},{row[3]},{netlist}\n" for row in rows))
    return base / name


def test_known_answer(tmp_path):
    print("joining two corners, one with a miss")
    first = run_folder(tmp_path, "hot", [
        ("HD3 at 300 mVppd output", "at most -35", "-40.1", "dBc", "met on the schematic"),
        ("gain at code 0, low side", "at least -1.0", "-0.4", "dB", "met on the schematic"),
        ("gain at code 0, high side", "at most 1.0", "-0.4", "dB", "met on the schematic")])
    second = run_folder(tmp_path, "cold", [
        ("HD3 at 300 mVppd output", "at most -35", "-33.9", "dBc", "missed on the schematic"),
        ("gain at code 0, low side", "at least -1.0", "-1.2", "dB", "missed on the schematic"),
        ("gain at code 0, high side", "at most 1.0", "-1.2", "dB", "met on the schematic")])
    text, failures = build([first, second], "Crossings")
    lines = text.splitlines()
    assert "schematic" in lines[0]
    assert lines[2] == "| Row | Limit | Unit | hot | cold |"
    assert "| HD3 at 300 mVppd output | at most -35 | dBc | -40.1 met | -33.9 missed |" in lines
    assert "| gain at code 0 | -1.0 to 1.0 | dB | -0.4 met | -1.2 missed |" in lines
    assert failures == 2


def test_run_without_table_is_a_miss(tmp_path):
    print("keeping a run that left no table as a column of misses")
    good = run_folder(tmp_path, "good", [("noise", "at most 12", "9.0", "nV/rtHz", "met on the schematic")])
    (tmp_path / "crashed").mkdir()
    text, failures = build([good, tmp_path / "crashed"], "Crossings")
    assert "| noise | at most 12 | nV/rtHz | 9.0 met | not run |" in text
    assert failures == 1


def test_not_measured_counts(tmp_path):
    run = run_folder(tmp_path, "tt", [("noise", "at most 12", "", "nV/rtHz", "not measured")])
    text, failures = build([run], "Runs")
    assert "not measured" in text
    assert failures == 1


@pytest.mark.parametrize("content, reason", [
    ("", "no rows"),
    ("| Row | Limit |\n|---|---|\n| a | b |\n", "unexpected header"),
    (HEADER.splitlines()[0] + "\nrule\n| a |\n", "not a table rule"),
    (HEADER + "| a | b | c |\n", "3 cells"),
    (HEADER + "a | b | c | d | e | f | g | h\n", "not a table row"),
])
def test_garbled_table_fails(tmp_path, content, reason):
    print(f"expecting a failure on: {reason}")
    path = tmp_path / "table.md"
    path.write_text(content)
    with pytest.raises(TableError, match=reason):
        read_table(path)


def test_command_fails_with_no_runs(tmp_path):
    completed = subprocess.run([sys.executable, str(ROOT / "sweeps" / "spec_table.py"), str(tmp_path / "a")],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert completed.stdout == ""


def test_command_writes_table_with_misses(tmp_path):
    run = run_folder(tmp_path, "cold", [("hd3", "at most -35", "-33.9", "dBc", "missed on the schematic")])
    output = tmp_path / "table.md"
    completed = subprocess.run([sys.executable, str(ROOT / "sweeps" / "spec_table.py"), str(run),
                                "--output", str(output)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert "-33.9 missed" in output.read_text()


def test_stretch_and_printed_rows_do_not_count(tmp_path):
    print("reading a stretch miss and a printed row")
    run = run_folder(tmp_path, "hot", [
        ("bandwidth (stretch)", "at least 500", "350", "MHz", "missed on the schematic (stretch)"),
        ("offset before calibration", "no limit", "2.0", "mV", "measured on the schematic (stretch)")])
    text, failures = build([run], "Crossings")
    assert "| bandwidth (stretch) | at least 500 | MHz | 350 missed (stretch) |" in text
    assert "| offset before calibration | no limit | mV | 2.0 printed |" in text
    assert failures == 0


def test_omit_leaves_rows_with_limits(tmp_path):
    print("omitting by pattern, which never hides a row with a limit")
    run = run_folder(tmp_path, "hot", [
        ("offset at code 0", "no limit", "5.0", "mV", "measured on the schematic (stretch)"),
        ("offset at code 7", "at most 1.5", "1.7", "mV", "missed on the schematic")])
    text, failures = build([run], "Crossings", omit="offset at code")
    assert "offset at code 0" not in text
    assert "| offset at code 7 | at most 1.5 | mV | 1.7 missed |" in text
    assert failures == 1


def test_high_side_miss_shows_its_value(tmp_path):
    run = tmp_path / "cold" / "spec"
    run.mkdir(parents=True)
    run.joinpath("table.md").write_text(
        HEADER + "| gain, low side | at least 17 | 17.5 | dB | cold | 17.5 | 19.5 | met on the schematic |\n"
        "| gain, high side | at most 19 | 19.5 | dB | cold | 17.5 | 19.5 | missed on the schematic |\n")
    run.joinpath("values.csv").write_text("row,where,value,unit,netlist\n")
    text, failures = build([tmp_path / "cold"], "Runs")
    assert "| gain | 17 to 19 | dB | 19.5 missed |" in text
    assert failures == 1


def test_stretch_row_not_measured_counts(tmp_path):
    print("counting a stretch row that gave no value")
    run = run_folder(tmp_path, "tt", [("cal_done", "no limit", "", "ns", "not measured (stretch)")])
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    text, failures = build([run], "Late clock")
    assert "no figure was measured" in text
    assert failures == 1


def test_escaped_pipe_stays_in_its_cell(tmp_path):
    print("a row whose text holds an escaped pipe")
    folder = run_folder(tmp_path, "hot", [
        (r"worst \|gain error\| over the codes", "at most 1", "1.0052", "dB", "missed on the schematic")])
    rows = read_table(folder / "spec" / "table.md")
    assert rows[0]["Row"] == "worst |gain error| over the codes"
    assert rows[0]["Worst"] == "1.0052"
