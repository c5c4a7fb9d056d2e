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


def device_lines(text, start, end):
    """Device lines between two markers, keyed by instance name."""
    body = text.split(start, 1)[1].split(end, 1)[0]
    return {line.split()[0]: line.split() for line in body.splitlines()
            if line[:1].lower() == "x"}


def test_trim_bench_bias_is_the_bias_block():
    # The trim DAC's bench copies the bias block's trim branch: each copied line must be the block's own
    bench = device_lines((ROOT / "benches/trim_dac.sp").read_text(), ".subckt trim_bias", ".ends")
    block = device_lines((ROOT / "cells/rufvga_bias.spice").read_text(), ".subckt rufvga_bias", ".ends")
    print(f"checking {len(bench)} copied devices")
    assert len(bench) == 13
    for name, fields in bench.items():
        assert block[name] == fields, name
