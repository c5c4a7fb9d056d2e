"""Headroom command bench: probe reading and deck writing."""

import os
import subprocess
import sys

import pytest

from benches import headroom
from benches.headroom import HeadroomError, parse
from conftest import ROOT


def probes(margins):
    """Probe lines as the deck echoes them, Vdsat 0.2 V under each margin."""
    lines = ["Note: Simulation executed from .control section"]
    for swing in ("0.15", "-0.15"):
        for device, margin in margins.items():
            lines.append(f"probe {swing} {device} {0.2 + margin:.6g} 0.2")
    return "\n".join(lines) + "\n"


def test_known_answer():
    print("reading three devices with the worst at 12 mV")
    worst, device, swing, count = parse(probes({"xcore.xcm.xlcp": 0.012, "xcore.xload.xgm.xm1": 0.3,
                                                "xcore.xcm.xsa1": 0.05}))
    assert worst == pytest.approx(12.0)
    assert device == "xcore.xcm.xlcp"
    assert count == 3


@pytest.mark.parametrize("order", [(-0.031, 0.004), (0.004, -0.031)])
def test_worst_in_both_orders(order):
    print(f"picking the worst of {order}")
    worst, device, _, _ = parse(probes({"first": order[0], "second": order[1]}))
    assert worst == pytest.approx(-31.0)
    assert device == ("first" if order[0] < order[1] else "second")


def test_pmos_signs():
    print("reading a PMOS with negative Vds and Vdsat")
    log = "probe 0.15 p -0.40 -0.25\nprobe -0.15 p -0.30 -0.25\n"
    worst, _, swing, _ = parse(log)
    assert worst == pytest.approx(50.0)
    assert swing == "-0.15"


@pytest.mark.parametrize("log, reason", [
    ("", "swings"),
    ("probe 0.15 a 0.4 0.2\n", "swings"),
    ("probe 0.15 a 0.4 0.2\nprobe -0.15 b 0.4 0.2\n", "different devices"),
    ("probe 0.15 a 0.4\nprobe -0.15 a 0.4 0.2\n", "garbled"),
    ("probe 0.15 a 0.4 abc\nprobe -0.15 a 0.4 0.2\n", "not a number"),
    ("probe 0.15 a nan 0.2\nprobe -0.15 a 0.4 0.2\n", "not finite"),
    ("probe 0.15 a 0.4 0\nprobe -0.15 a 0.4 0.2\n", "vdsat 0"),
    ("probe 0.15 a 0.4 0.2\nprobe 0.15 a 0.4 0.2\nprobe -0.15 a 0.4 0.2\n", "twice"),
    ("Error: no such device or model name m.xdut.xcore.xgm.xu0.xm1.msky130_fd_pr__nfet_01v8\n"
     "probe 0.15 a 0.4 0.2\nprobe -0.15 a 0.4 0.2\n", "no such device"),
    ("Note: Transient op started\nprobe 0.15 a 0.4 0.2\nprobe -0.15 a 0.4 0.2\n", "transient op"),
])
def test_bad_logs_fail(log, reason):
    print(f"expecting a failure on: {reason}")
    with pytest.raises(HeadroomError, match=f"(?i){reason}"):
        parse(log)


def test_schematic_includes_close(tmp_path):
    print("writing the deck with a stand-in header")
    header = tmp_path / "header.spice"
    header.write_text("* stand-in\n")
    deck = headroom.write_deck(tmp_path, header, os.environ.get("PDK_ROOT", "/nonexistent"))
    text = deck.read_text()
    assert text.startswith("* rufvga headroom")
    assert f".include {header}" in text
    assert "$ROOT" not in text
    # The top's schematic includes its blocks
    assert "cells/rufvga.spice" in text
    schematics = headroom.gather(ROOT / "cells" / "rufvga.spice")
    for block in ("rufvga_core", "rufvga_bias", "rufvga_trim", "rufvga_comp"):
        assert f".subckt {block} " in schematics
    assert "SIGNOFF_NETLIST" not in text
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_missing_kit_fails(tmp_path):
    print("expecting a failure with no kit")
    header = tmp_path / "header.spice"
    header.write_text("* stand-in\n")
    with pytest.raises(HeadroomError, match="kit standard cells"):
        headroom.write_deck(tmp_path, header, tmp_path / "nokit")


def test_command_without_signoff_fails(tmp_path):
    print("running the command without SIGNOFF_DIR")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    completed = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], cwd=ROOT,
                               env=environment, capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "headroom_mv" not in completed.stdout


def test_command_with_missing_header_fails(tmp_path):
    print("running the command with a header that is not there")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "missing.spice"))
    completed = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], cwd=ROOT,
                               env=environment, capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "header is missing" in completed.stderr
    assert "headroom_mv" not in completed.stdout
