"""Readers of the stock flow's reports."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from flow.flow_reports import (ReportError, count_antennas, count_klayout_drc, count_route_drc, figures,
                               read_timing)

ROOT = Path(__file__).resolve().parents[1]

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 14 violations.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with {count} violations.
[INFO DRT-0199]   Number of violations = {count}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {nets} pin violations.
"""

ROUTE_DRC = """\
violation type: Short
\tsrcs: net:bit_index\\[0\\] net:bit_index\\[2\\]
\tbbox = (14.8800, 34.0900) - (15.0200, 34.2400) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_059_ net:state\\[2\\]
\tbbox = (10.2800, 34.1300) - (10.4200, 34.2700) on Layer met1
"""

ANTENNAS = """\
Net net50
  _264_/B2 (sky130_fd_sc_hd__a222oi_1)
  output50/A (sky130_fd_sc_hd__buf_1)
    met2
    PAR:  419.64* Ratio:  400.00 (S.Area)

"""

DRC_DATABASE = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>{top}</top-cell>
 <categories>
  <category><name>m1.2</name><description>m1.2 : min. m1 spacing : 0.14um</description></category>
 </categories>
 <items>
{items} </items>
</report-database>
"""

DRC_ITEM = """\
  <item>
   <category>'m1.2'</category>
   <cell>rufvga_cal</cell>
   <values><value>edge-pair: (1,2;3,4)/(5,6;7,8)</value></values>
  </item>
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def route_log(folder, count=0, nets=0):
    return write(folder, "5_2_route.log", ROUTE_LOG.format(count=count, nets=nets))


# Detailed router

def test_empty_route_report_is_clean(tmp_path):
    assert count_route_drc(write(tmp_path, "drc.rpt", ""), route_log(tmp_path)) == 0


def test_route_violations_are_counted(tmp_path):
    assert count_route_drc(write(tmp_path, "drc.rpt", ROUTE_DRC), route_log(tmp_path, count=2)) == 2


def test_route_report_against_its_log(tmp_path):
    with pytest.raises(ReportError, match="router's log 0"):
        count_route_drc(write(tmp_path, "drc.rpt", ROUTE_DRC), route_log(tmp_path, count=0))


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        count_route_drc(tmp_path / "drc.rpt", route_log(tmp_path))


def test_route_log_without_count_fails(tmp_path):
    log = write(tmp_path, "5_2_route.log", "[INFO DRT-0195] Start 1st optimization iteration.\n")
    with pytest.raises(ReportError, match="no line"):
        count_route_drc(write(tmp_path, "drc.rpt", ""), log)


def test_garbled_route_report_fails(tmp_path):
    garbled = ROUTE_DRC.replace("violation type: Metal Spacing", "violation tpye: Metal Spacing")
    with pytest.raises(ReportError, match="unparsed line"):
        count_route_drc(write(tmp_path, "drc.rpt", garbled), route_log(tmp_path, count=2))


# Antenna checker

def test_empty_antenna_report_is_clean(tmp_path):
    assert count_antennas(write(tmp_path, "ant.log", ""), route_log(tmp_path)) == 0


def test_antenna_nets_are_counted(tmp_path):
    assert count_antennas(write(tmp_path, "ant.log", ANTENNAS), route_log(tmp_path, nets=1)) == 1


def test_antenna_report_against_its_log(tmp_path):
    with pytest.raises(ReportError, match="antenna checker's log 0"):
        count_antennas(write(tmp_path, "ant.log", ANTENNAS), route_log(tmp_path, nets=0))


def test_missing_antenna_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        count_antennas(tmp_path / "ant.log", route_log(tmp_path))


def test_garbled_antenna_report_fails(tmp_path):
    with pytest.raises(ReportError, match="unparsed line"):
        count_antennas(write(tmp_path, "ant.log", "Nte net50\n  _264_/B2\n"), route_log(tmp_path, nets=1))


# KLayout DRC

def test_empty_drc_database_is_clean(tmp_path):
    path = write(tmp_path, "6_drc.lyrdb", DRC_DATABASE.format(top="rufvga_cal", items=""))
    assert count_klayout_drc(path, "rufvga_cal") == 0


def test_drc_markers_are_counted(tmp_path):
    path = write(tmp_path, "6_drc.lyrdb", DRC_DATABASE.format(top="rufvga_cal", items=DRC_ITEM * 3))
    assert count_klayout_drc(path, "rufvga_cal") == 3


def test_drc_of_another_cell_fails(tmp_path):
    path = write(tmp_path, "6_drc.lyrdb", DRC_DATABASE.format(top="gcd", items=""))
    with pytest.raises(ReportError, match="expected rufvga_cal"):
        count_klayout_drc(path, "rufvga_cal")


def test_missing_drc_database_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        count_klayout_drc(tmp_path / "6_drc.lyrdb", "rufvga_cal")


def test_truncated_drc_database_fails(tmp_path):
    text = DRC_DATABASE.format(top="rufvga_cal", items=DRC_ITEM)
    path = write(tmp_path, "6_drc.lyrdb", text[: len(text) // 2])
    with pytest.raises(ReportError, match="unreadable"):
        count_klayout_drc(path, "rufvga_cal")


# Timing

TIMING = """\
Found 3 unannotated drivers.
Startpoint: cmp_en (rising edge-triggered flip-flop clocked by clk)
            1.6082   slack (MET)
flow_timing slow setup = 1.6082
flow_timing slow hold = -0.0125
"""


def test_slacks_are_read():
    assert read_timing(TIMING, "slow") == {"setup": 1.6082, "hold": -0.0125}


def test_missing_hold_slack_fails():
    with pytest.raises(ReportError, match="no hold slack"):
        read_timing(TIMING.replace("flow_timing slow hold = -0.0125\n", ""), "slow")


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="unparsed"):
        read_timing(TIMING.replace("= 1.6082", "= INF"), "slow")


def test_slack_of_another_corner_fails():
    with pytest.raises(ReportError, match="corner fast"):
        read_timing(TIMING.replace("flow_timing slow hold", "flow_timing fast hold"), "slow")


def test_repeated_slack_fails():
    with pytest.raises(ReportError, match="twice"):
        read_timing(TIMING + "flow_timing slow setup = 2.0\n", "slow")


# Figures

@pytest.mark.parametrize("slow, fast", [((1.5, 0.4), (3.0, 0.2)), ((3.0, 0.2), (1.5, 0.4))])
def test_worst_slack_over_the_corners(slow, fast):
    slacks = {"slow": dict(zip(("setup", "hold"), slow)), "fast": dict(zip(("setup", "hold"), fast))}
    values = figures(2, 1, 3, slacks)
    assert values["violations"] == 6
    assert values["setup_slack_ns"] == 1.5
    assert values["hold_slack_ns"] == 0.2
    assert values["setup_slack_slow_ns"] == slow[0]
    assert values["hold_slack_fast_ns"] == fast[1]


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="expected fast and slow"):
        figures(0, 0, 0, {"slow": {"setup": 1.0, "hold": 0.1}})


# Script

def test_script_without_output_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert " = " not in completed.stdout
    assert "output folder" in completed.stderr
