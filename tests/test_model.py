"""Behavioural model in ngspice."""

import math
import shutil
import subprocess

import pytest

from conftest import ROOT

CARD = """.model rufvga_test rufvga
+ gain_c0=0.95 gain_c1=1.9 gain_c2=2.9 gain_c3=3.8 gain_c4=4.8 gain_c5=5.7 gain_c6=6.7 gain_c7=7.7
+ f0_c3=450e6 q_c3=0.6 a3=-800 vos_out=3e-3 trim_step=5e-3 vocm_shift=1e-3 rout=1e3
"""

DECK = """* rufvga model test
{card}
.param vdd=1.8 code=7 trimcode=32 halfon=1 cmpon=1 vid=0
.include {root}/benches/static.inc
ndut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga_test
vvss vss 0 0
vvdd vdd 0 1.8
vvcm vcm 0 1.1
iiref 0 iref 10u
vip inp vcm dc {{vid/2}} ac 0.5
vin inn vcm dc {{-vid/2}} ac 0.5 180
.control
pre_osdi {osdi}
{commands}
.endc
.end
"""


@pytest.fixture
def model(tmp_path):
    """Compile the model and run ngspice commands on it; return the printed values."""
    program = shutil.which("openvaf")
    if program is None:
        pytest.fail("openvaf is not on PATH")
    osdi = tmp_path / "rufvga.osdi"
    completed = subprocess.run([program, str(ROOT / "model" / "rufvga.va"), "-o", str(osdi)],
                               capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr

    def run(commands, **parameters):
        lines = [f"alterparam {name} = {value}" for name, value in parameters.items()]
        deck = DECK.format(card=CARD, root=ROOT, osdi=osdi, commands="\n".join(lines + ["reset", commands]))
        (tmp_path / "deck.sp").write_text(deck)
        completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                                   capture_output=True, text=True, timeout=120)
        log = completed.stdout + completed.stderr
        assert completed.returncode == 0, log
        assert "error" not in log.lower(), log
        values = {}
        for line in log.splitlines():
            name, separator, number = line.partition(" = ")
            if separator and name.strip().isidentifier():
                values[name.strip()] = float(number.split()[0])
        return values
    return run


OP = """op
let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
let decision = v(cmp)
print vd cm decision"""


def test_offset_and_common_mode(model):
    values = model(OP)
    print(values)
    assert values["vd"] == pytest.approx(3e-3, abs=1e-9)
    assert values["cm"] == pytest.approx(1.101, abs=1e-9)


@pytest.mark.parametrize("code", range(8))
def test_gain_per_code(model, code):
    gains = [0.95, 1.9, 2.9, 3.8, 4.8, 5.7, 6.7, 7.7]
    high = model(OP, code=code, vid=1e-4)["vd"]
    low = model(OP, code=code, vid=-1e-4)["vd"]
    print(f"code {code}: {(high - low) / 2e-4:.5f} V/V")
    assert (high - low) / 2e-4 == pytest.approx(gains[code], rel=1e-5)


@pytest.mark.parametrize("trimcode, halfon, steps", [(0, 0, -31.5), (63, 0, 31.5), (33, 1, 1.0), (32, 0, 0.5)])
def test_trim_steps(model, trimcode, halfon, steps):
    values = model(OP, trimcode=trimcode, halfon=halfon)
    print(values)
    assert values["vd"] == pytest.approx(3e-3 + 5e-3 * steps, abs=1e-9)


@pytest.mark.parametrize("trimcode, level", [(31, 0.0), (33, 1.8)])
def test_comparator_reads_the_output_sign(model, trimcode, level):
    assert model(OP, trimcode=trimcode)["decision"] == pytest.approx(level, abs=1e-3)


def test_comparator_is_low_when_disabled(model):
    assert model(OP, trimcode=40, cmpon=0)["decision"] == pytest.approx(0, abs=1e-9)


def test_pole_pair(model):
    values = model("ac lin 3 1e6 899e6\nlet g = mag(v(outp) - v(outn))\n"
                   "let low = g[0]\nlet natural = g[1]\nprint low natural", code=3)
    print(values)
    assert values["low"] == pytest.approx(3.8, rel=1e-4)
    assert values["natural"] == pytest.approx(3.8 * 0.6, rel=1e-4)


def test_compression_matches_a3(model):
    linear = 7.7 * 0.02
    limit = math.sqrt(7.7 ** 3 / (3 * 800))
    values = model(OP, vid=0.02)
    print(values["vd"], 3e-3 + limit * math.tanh(linear / limit))
    assert values["vd"] == pytest.approx(3e-3 + limit * math.tanh(linear / limit), rel=1e-6)


def test_cubic_term_is_a3(model):
    deviation = model(OP, vid=0.005)["vd"] - 3e-3 - 7.7 * 0.005
    print(f"deviation {deviation * 1e6:.3f} uV")
    assert deviation == pytest.approx(-800 * 0.005 ** 3, rel=1e-2)
