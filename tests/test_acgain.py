"""Closed-loop gain and bandwidth per code."""

import math

import numpy as np
import pytest

CODES = 8


def sweep(start=1e3, stop=10e9, per_decade=50):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def one_pole(frequency, gain, corner):
    return gain / (1 + 1j * frequency / corner)


def expected(gain, corner):
    """Gain in dB at 1 MHz and the half-power frequency in MHz relative to it."""
    ratio = 1e6 / corner
    level = 20 * math.log10(gain / math.sqrt(1 + ratio ** 2))
    return level, corner * math.sqrt(1 + 2 * ratio ** 2) / 1e6


@pytest.fixture
def codes(tmp_path, wrdata):
    def make(corners, gains=None, frequency=None, skip=()):
        frequency = sweep() if frequency is None else frequency
        gains = gains or [code + 1 for code in range(CODES)]
        for code, (gain, corner) in enumerate(zip(gains, corners)):
            if code not in skip:
                response = one_pole(frequency, gain, corner)
                wrdata(tmp_path / f"ac_c{code}.dat", "frequency", frequency, {"gain": response})
        return tmp_path
    return make


def check(figures, gains, corners):
    for code, (gain, corner) in enumerate(zip(gains, corners)):
        level, bandwidth = expected(gain, corner)
        assert figures[f"gain_c{code}_db"] == pytest.approx(level, abs=0.01)
        assert figures[f"bw_c{code}_mhz"] == pytest.approx(bandwidth, rel=0.005)


def test_one_pole_known_corners(codes, measure):
    corners = [900e6 - 60e6 * code for code in range(CODES)]
    codes(corners)
    figures = measure("acgain.py").passed()
    check(figures, [code + 1 for code in range(CODES)], corners)
    assert figures["bw_min_mhz"] == pytest.approx(expected(8, corners[-1])[1], rel=0.005)


@pytest.mark.parametrize("slow", [0, CODES - 1])
def test_bw_min_takes_the_slowest_code(codes, measure, slow):
    corners = [600e6] * CODES
    corners[slow] = 350e6
    codes(corners)
    figures = measure("acgain.py").passed()
    assert figures["bw_min_mhz"] == pytest.approx(expected(slow + 1, 350e6)[1], rel=0.005)
    assert figures["bw_min_mhz"] == figures[f"bw_c{slow}_mhz"]


def test_gain_error_is_seen(codes, measure):
    gains = [code + 1 for code in range(CODES)]
    gains[4] = 2.5
    codes([600e6] * CODES, gains=gains)
    figures = measure("acgain.py").passed()
    assert figures["gain_c4_db"] == pytest.approx(expected(2.5, 600e6)[0], abs=0.01)


def test_gain_is_read_at_1_mhz(codes, measure):
    corners = [600e6] * CODES
    corners[2] = 1e6
    codes(corners)
    figures = measure("acgain.py").passed()
    level, bandwidth = expected(3, 1e6)
    assert figures["gain_c2_db"] == pytest.approx(level, abs=0.01)
    assert figures["bw_c2_mhz"] == pytest.approx(bandwidth, rel=0.005)
    assert figures["bw_min_mhz"] == figures["bw_c2_mhz"]


def test_swapped_inputs_fail(codes, measure):
    gains = [code + 1 for code in range(CODES)]
    gains[3] = -4
    codes([600e6] * CODES, gains=gains)
    measure("acgain.py").failed("swapped")


def test_short_sweep_fails(codes, measure, tmp_path, wrdata):
    codes([600e6] * CODES)
    frequency = sweep(stop=5e9)
    wrdata(tmp_path / "ac_c5.dat", "frequency", frequency, {"gain": one_pole(frequency, 6, 600e6)})
    measure("acgain.py").failed("before the stop frequency")
    measure("acgain.py", "--fstop", 5e9).passed()


def test_truncated_row_fails(codes, measure, tmp_path):
    codes([600e6] * CODES)
    path = tmp_path / "ac_c2.dat"
    path.write_text(path.read_text()[:-20])
    measure("acgain.py").failed("truncated")


def test_missing_code_fails(codes, measure, tmp_path):
    codes([600e6] * CODES, skip=[7])
    measure("acgain.py").failed("ac_c7.dat: missing")
    files = [tmp_path / f"ac_c{code}.dat" for code in range(7)]
    measure("acgain.py", *files).failed("7 files given for 8 codes")


def test_garbled_fails(codes, measure, tmp_path):
    codes([600e6] * CODES)
    path = tmp_path / "ac_c1.dat"
    path.write_text(path.read_text().replace("e+0", "E+O", 1))
    measure("acgain.py").failed("not numeric")


def test_no_fall_within_sweep_fails(codes, measure):
    corners = [600e6] * CODES
    corners[6] = 40e9
    codes(corners)
    measure("acgain.py").failed("does not fall 3 dB")


EIGHT_CODES_DECK = """\
eight gains behind one rc pole
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac 0.5 180
ep mid 0 inp inn 1
r1 mid outp 1k
c1 outp 0 0.2p
en outn 0 0 0 1
.option num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = 0
while code < 8
  alter ep gain = code + 1
  alter r1 resistance = 1k + 100*code
  ac dec 20 1k 10g
  let gain = v(outp)-v(outn)
  set name = "ac_c{$&code}.dat"
  wrdata $name gain
  let code = code + 1
end
.endc
.end
"""


def test_ngspice_eight_codes(ngspice, measure):
    folder = ngspice(EIGHT_CODES_DECK)
    figures = measure("acgain.py", folder=folder).passed()
    gains = [code + 1 for code in range(CODES)]
    corners = [1 / (2 * math.pi * (1e3 + 100 * code) * 0.2e-12) for code in range(CODES)]
    check(figures, gains, corners)
    assert figures["bw_min_mhz"] == figures["bw_c7_mhz"]
