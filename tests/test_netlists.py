"""Generated netlists match their writer."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_trim_netlist_is_current(tmp_path):
    # Write the trim DAC again and compare with the committed netlist
    out = tmp_path / "rufvga_trim.spice"
    subprocess.run([sys.executable, str(ROOT / "cells/rufvga_trim.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "cells/rufvga_trim.spice").read_text()


def test_equaliser_trim_netlist_is_current(tmp_path):
    # Write the equaliser's trim DAC again and compare with the committed netlist
    out = tmp_path / "rufvga_eq_trim.spice"
    subprocess.run([sys.executable, str(ROOT / "cells/rufvga_trim.py"), "--small", str(out)], check=True)
    assert out.read_text() == (ROOT / "cells/rufvga_eq_trim.spice").read_text()
