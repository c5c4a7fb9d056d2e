"""Simulation netlist of the drawn core from Magic's merged extraction."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import netlist  # noqa: E402

EXTRACTED = """* NGSPICE file created from rufvga_core_flat.ext - technology: sky130A

.subckt rufvga_core_flat
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.18 M=98
X1 m1_1_2# sel0 inp vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X2 outp vbpc m1_3_4# vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25 M=30
X3 m1_1_2# outn vss sky130_fd_pr__res_high_po_0p35 l=9
C0 outp vss 7.42218f
C1 inp outn 0.5f $ **FLOATING
.ends
"""
PORTS = ["inp", "outp", "outn", "sel0", "vbpc", "vdd", "vss"]


def test_copies_become_fingers():
    line = netlist.unmerge("X2 outp vbpc m1_3_4# vdd sky130_fd_pr__pfet_01v8 "
                           "ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25 M=30")
    fields = dict(field.split("=") for field in line.split()[6:])
    assert float(fields["w"]) == pytest.approx(150)
    assert float(fields["ad"]) == pytest.approx(21.75)
    assert float(fields["ps"]) == pytest.approx(158.7)
    assert fields["l"] == "0.25"
    assert fields["nf"] == "30"
    assert "M" not in fields


def test_single_device_unchanged():
    line = "X1 a sel0 inp vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15"
    assert netlist.unmerge(line) == line


def test_convert_writes_ports_in_schematic_order():
    text = netlist.convert(EXTRACTED, PORTS, "rufvga_core")
    lines = text.splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [
        ".subckt rufvga_core " + " ".join(PORTS)]
    assert sum(line.startswith("X") for line in lines) == 3
    assert "C0 outp vss 7.42218f" in text


def test_shorted_dummies_dropped():
    # Magic merges dummies of unequal widths into fractional copies, so they go as LVS drops them
    text = netlist.convert(EXTRACTED.replace("M=98", "M=103.333"), PORTS, "rufvga_core")
    assert "vss vss vss vss" not in text
    assert "outp vbpc" in text


def test_missing_port_fails():
    with pytest.raises(netlist.NetlistError, match="vbn"):
        netlist.convert(EXTRACTED, PORTS + ["vbn"], "rufvga_core")


def test_truncated_extraction_fails():
    with pytest.raises(netlist.NetlistError, match="truncated"):
        netlist.convert(EXTRACTED.replace(".ends\n", ""), PORTS, "rufvga_core")


def test_merged_resistor_fails():
    with pytest.raises(netlist.NetlistError, match="not a MOS"):
        netlist.unmerge("X3 a b vss sky130_fd_pr__res_high_po_0p35 l=9 M=2")
