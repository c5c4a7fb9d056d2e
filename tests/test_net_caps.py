"""The top's output wiring, from its extraction less the core's."""

import subprocess
import sys

from conftest import ROOT

TOP = """.subckt rufvga outp outn vss
C0 outp vss 40f
C1 outn vss 42.5f
C2 outp outn 3f
.ends
"""
CORE = """.subckt rufvga_core outp outn vss
C0 outp vss 20f
C1 outn vss 21.5f
.ends
"""


def run(tmp_path, top, core):
    (tmp_path / "top.spice").write_text(top)
    (tmp_path / "core.spice").write_text(core)
    out = tmp_path / "wiring.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout/net_caps.py"), str(tmp_path / "top.spice"),
                             "--wiring", str(tmp_path / "core.spice"), str(out)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result, out


def test_wiring_is_the_top_less_the_core(tmp_path):
    # Coupling between the outputs counts on both of them, as in the net report
    result, out = run(tmp_path, TOP, CORE)
    assert result.returncode == 0
    text = out.read_text()
    assert "cwoutp outp vss 23.00f" in text
    assert "cwoutn outn vss 24.00f" in text
    assert text.splitlines()[1] == ".subckt rufvga_wiring outp outn vss"


def test_no_wiring_fails(tmp_path):
    result, out = run(tmp_path, CORE, CORE)
    assert result.returncode != 0
    assert not out.exists()
