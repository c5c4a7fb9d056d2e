"""Results table of the README and the datasheet."""

import json
import subprocess
import sys

from conftest import ROOT

VALUES = """row,where,value,unit,netlist
function_tt,tt,0.36,dB,schematic
function,tt,0.36,dB,schematic
function,ss_hot,0.69,dB,schematic
gain_c0_lo,tt,-0.33,dB,schematic
gain_c0_lo,ss_hot,-0.63,dB,schematic
gain_c0_hi,tt,-0.33,dB,schematic
gain_c0_hi,ss_hot,-0.63,dB,schematic
bandwidth,tt,409.2,MHz,schematic
bandwidth,ss_cold,290.0,MHz,schematic
offset_cal,tt sample 1,0.38,mV,schematic
offset_cal,tt sample 2,0.12,mV,schematic
offset_cal,ff_cold sample 18,0.46,mV,schematic
"""


def report(goals):
    """A signoff report with the goals check only: name to (status, value)."""
    items = [{"name": name, "status": status, "text": ""} for name, (status, _) in goals.items()]
    figures = {name: {"value": value} for name, (_, value) in goals.items()}
    return json.dumps({"checks": {"goals": {"status": "pass", "figures": figures, "items": items}}})


SPREADS = {**{f"gain_spread_c{code}_db": ("pass", 0.0944) for code in range(8)},
           **{f"gain_spread_target_c{code}_db": ("pass", 0.0944) for code in range(8)}}


def run(tmp_path, values=VALUES, goals=SPREADS):
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text(values)
    if goals is not None:
        (tmp_path / "report.json").write_text(report(goals))
    readme = tmp_path / "README.md"
    readme.write_text("# title\n<!-- results table: written by doc/results_table.py -->\nstale table\n"
                      "<!-- end of results table -->\ntail\n")
    completed = subprocess.run([sys.executable, str(ROOT / "doc" / "results_table.py"), "spec/values.csv",
                                "--readme", "README.md", "--rst", "results.rst"],
                               cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(completed.stdout + completed.stderr)
    return completed, readme


def line(text, title):
    return next(row for row in text.splitlines() if row.startswith(f"| {title} |"))


def test_table_reads_each_row(tmp_path):
    completed, readme = run(tmp_path)
    assert completed.returncode == 0
    text = readme.read_text()
    assert "stale table" not in text and text.endswith("tail\n")
    assert line(text, "Gain error after calibration, worst code").endswith("| 0.36 dB | 0.69 dB | ss_hot | extracted amplifier | met |")
    assert "| -1 to 1 dB | -0.33 dB | -0.63 dB | ss_hot |" in line(text, "Gain at code 0")
    assert line(text, "-3 dB bandwidth, lowest code").endswith("| 290 MHz | ss_cold | extracted amplifier | missed |")
    assert "| 0.38 mV | 0.46 mV | ff_cold |" in line(text, "Offset after calibration, code 7, 20 seeds")
    assert line(text, "Gain at code 5").endswith("| not measured |")
    assert (tmp_path / "results.rst").read_text().count("   * - ") == text.count("\n| ")


def test_spread_as_signoff_judged(tmp_path):
    goals = dict(SPREADS)
    goals["gain_spread_target_c1_db"] = ("fail", 0.3)
    goals["gain_spread_c2_db"] = ("fail", 1.2)
    goals["gain_spread_target_c2_db"] = ("fail", 1.2)
    del goals["gain_spread_target_c3_db"]
    completed, readme = run(tmp_path, goals=goals)
    assert completed.returncode == 0
    text = readme.read_text()
    assert line(text, "Gain spread over the corners, code 0").endswith(
        "| 1 dB or less, project 0.2 dB |  | 0.0944 dB | 4 corners | extracted amplifier | met |")
    assert line(text, "Gain spread over the corners, code 1").endswith("| 0.3 dB | 4 corners | extracted amplifier | missed |")
    assert line(text, "Gain spread over the corners, code 2").endswith("| 1.2 dB | 4 corners | extracted amplifier | missed |")
    assert line(text, "Gain spread over the corners, code 3").endswith("| not measured |")


def test_missing_report_fails(tmp_path):
    completed, readme = run(tmp_path, goals=None)
    assert completed.returncode != 0
    assert "no readable goals" in completed.stderr
    assert "stale table" in readme.read_text()


def test_unreadable_value_fails(tmp_path):
    completed, readme = run(tmp_path, VALUES + "noise,tt,nan?,nV/rtHz,schematic\n")
    assert completed.returncode != 0
    assert "not a number" in completed.stderr
    assert "stale table" in readme.read_text()


def test_missing_markers_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    (tmp_path / "report.json").write_text(report(SPREADS))
    (tmp_path / "README.md").write_text("# title\n")
    completed = subprocess.run([sys.executable, str(ROOT / "doc" / "results_table.py"), "spec/values.csv",
                                "--readme", "README.md", "--rst", "results.rst"],
                               cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "markers are missing" in completed.stderr
