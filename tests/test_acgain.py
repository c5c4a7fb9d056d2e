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


def second_order(frequency, gain, natural, quality):
    ratio = 1j * frequency / natural
    return gain / (1 + ratio / quality + ratio ** 2)


def peak_db(quality):
    """Resonant peak of a second-order low-pass over its DC gain."""
    return 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))


@pytest.fixture
def responses(tmp_path, wrdata):
    def make(shapes):
        frequency = sweep(per_decade=200)
        for code, shape in enumerate(shapes):
            wrdata(tmp_path / f"ac_c{code}.dat", "frequency", frequency, {"gain": shape(frequency)})
        return tmp_path
    return make


def test_peaking_known_second_order(responses, measure):
    shapes = [lambda f, k=code: one_pole(f, k + 1, 600e6) for code in range(CODES)]
    shapes[3] = lambda f: second_order(f, 4, 500e6, 1.0)
    responses(shapes)
    figures = measure("acgain.py").passed()
    assert peak_db(1.0) == pytest.approx(1.249, abs=0.001)
    assert figures["peaking_db"] == pytest.approx(peak_db(1.0), abs=0.02)


def test_peaking_of_flat_one_pole_is_zero(codes, measure):
    codes([600e6 - 20e6 * code for code in range(CODES)])
    figures = measure("acgain.py").passed()
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", [(0, CODES - 1), (CODES - 1, 0)])
def test_peaking_takes_the_worst_code(responses, measure, order):
    low, high = order
    shapes = [lambda f, k=code: one_pole(f, k + 1, 600e6) for code in range(CODES)]
    shapes[low] = lambda f, k=low: second_order(f, k + 1, 500e6, 0.8)
    shapes[high] = lambda f, k=high: second_order(f, k + 1, 500e6, 2.0)
    responses(shapes)
    figures = measure("acgain.py").passed()
    assert peak_db(0.8) < 0.3 < peak_db(2.0)
    assert figures["peaking_db"] == pytest.approx(peak_db(2.0), abs=0.05)


def test_gain_error_known_value(codes, measure):
    gains = [code + 1 for code in range(CODES)]
    gains[5] = 6 * 10 ** (0.4 / 20)
    codes([400e9] * CODES, gains=gains, frequency=sweep(stop=1e12))
    figures = measure("acgain.py", "--fstop", 1e12).passed()
    assert figures["gain_err_db"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("order", [(1, 6), (6, 1)])
def test_gain_error_takes_the_worst_code(codes, measure, order):
    small, large = order
    gains = [code + 1 for code in range(CODES)]
    gains[small] = (small + 1) * 10 ** (0.3 / 20)
    gains[large] = (large + 1) * 10 ** (-0.8 / 20)
    codes([100e9] * CODES, gains=gains, frequency=sweep(stop=1e12))
    figures = measure("acgain.py", "--fstop", 1e12).passed()
    assert figures["gain_err_db"] == pytest.approx(0.8, abs=0.01)
    assert figures[f"gain_c{large}_db"] == pytest.approx(20 * math.log10(large + 1) - 0.8, abs=0.01)


def test_gain_error_of_ideal_codes_is_zero(codes, measure):
    codes([400e9] * CODES, frequency=sweep(stop=1e12))
    figures = measure("acgain.py", "--fstop", 1e12).passed()
    assert figures["gain_err_db"] == pytest.approx(0, abs=0.005)


@pytest.mark.parametrize("damage", ["missing", "garbled", "empty"])
def test_new_figures_need_every_input(responses, measure, tmp_path, damage):
    shapes = [lambda f, k=code: second_order(f, k + 1, 500e6, 1.5) for code in range(CODES)]
    responses(shapes)
    path = tmp_path / "ac_c4.dat"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e+0", "e+x", 3))
    else:
        path.write_text("")
    measure("acgain.py").failed("ac_c4.dat")


@pytest.mark.parametrize("order", [(0, CODES - 1), (CODES - 1, 0), (2, 5)])
def test_bandwidth_ratio_is_largest_over_smallest(codes, measure, order):
    fast, slow = order
    corners = [500e6] * CODES
    corners[fast] = 800e6
    corners[slow] = 320e6
    codes(corners)
    figures = measure("acgain.py").passed()
    widest = expected(fast + 1, 800e6)[1]
    narrowest = expected(slow + 1, 320e6)[1]
    assert figures["bw_ratio"] == pytest.approx(widest / narrowest, rel=0.005)
    assert figures["bw_ratio"] == pytest.approx(figures[f"bw_c{fast}_mhz"] / figures["bw_min_mhz"], rel=1e-5)


def test_bandwidth_ratio_of_equal_codes_is_one(codes, measure):
    codes([600e6] * CODES)
    figures = measure("acgain.py").passed()
    assert figures["bw_ratio"] == pytest.approx(1, abs=1e-6)
    assert figures["bw_ratio"] >= 1
