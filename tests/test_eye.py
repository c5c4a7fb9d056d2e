"""Vertical eye opening per boost code, and the PRBS-7 source."""

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import prbs7  # noqa: E402

CODES = 4
START = 2e-9
UI = 1e-9
EDGE = 50e-12
STOP = 132e-9


def staircase(levels, delay, time):
    """Levels held for a unit interval each from START + delay, with linear edges."""
    corners_t = [0.0]
    corners_v = [levels[0]]
    for index in range(1, len(levels)):
        edge = START + delay + index * UI
        corners_t += [edge, edge + EDGE]
        corners_v += [levels[index - 1], levels[index]]
    corners_t.append(STOP + 1e-9)
    corners_v.append(levels[-1])
    return np.interp(time, corners_t, corners_v)


def waves(cursor, post, delay, bits=None):
    """Pattern and an output of cursor times each bit plus post times the bit before."""
    bits = np.array(prbs7.prbs7() if bits is None else bits)
    symbols = 2.0 * bits - 1
    time = np.linspace(0, STOP, 26401)
    pattern = staircase(symbols, 0, time)
    previous = np.concatenate(([symbols[0]], symbols[:-1]))
    output = staircase(cursor * symbols + post * previous, delay, time)
    return time, output, pattern


@pytest.fixture
def codes(tmp_path, wrdata):
    def make(cursors=(0.1, 0.1, 0.1, 0.1), posts=(0.05, 0.03, 0.01, -0.02), delays=(1.3e-9,) * CODES,
             stop=STOP, skip=()):
        for code in range(CODES):
            if code in skip:
                continue
            time, output, pattern = waves(cursors[code], posts[code], delays[code])
            keep = time <= stop
            wrdata(tmp_path / f"rx_eye_c{code}.dat", "time", time[keep],
                   {"vout": output[keep], "vpat": pattern[keep]})
        return tmp_path
    return make


def test_known_openings(codes, measure):
    codes()
    figures = measure("eye.py").passed()
    expected = [2 * (0.1 - abs(post)) * 1e3 for post in (0.05, 0.03, 0.01, -0.02)]
    for code in range(CODES):
        assert figures[f"eye_c{code}_mv"] == pytest.approx(expected[code], abs=0.5)
    assert figures["eye_best_code"] == 2
    assert figures["eye_best_mv"] == figures["eye_c2_mv"]


@pytest.mark.parametrize("delay", [0.2e-9, 0.9e-9, 2.4e-9])
def test_any_delay_within_the_latency(codes, measure, delay):
    codes(delays=(delay,) * CODES)
    figures = measure("eye.py").passed()
    assert figures["eye_c0_mv"] == pytest.approx(100, abs=0.5)


def test_closed_eye_is_negative(codes, measure, tmp_path, wrdata):
    codes()
    bits = prbs7.prbs7()
    # pull down an isolated one, so that no edge into it lifts its sample
    one = "".join(map(str, bits)).index("010", 60) + 1
    symbols = 2.0 * np.array(bits) - 1
    symbols[one] = -1.2
    time, _, pattern = waves(0.1, 0.0, 1.3e-9)
    output = staircase(0.1 * symbols, 1.3e-9, time)
    wrdata(tmp_path / "rx_eye_c1.dat", "time", time, {"vout": output, "vpat": pattern})
    figures = measure("eye.py").passed()
    assert figures["eye_c1_mv"] == pytest.approx(-20, abs=0.5)
    assert figures["eye_best_code"] == 2


def test_early_stop_fails(codes, measure):
    codes(stop=100e-9)
    measure("eye.py").failed("stopped early")


def test_missing_code_fails(codes, measure):
    codes(skip=[3])
    measure("eye.py").failed("rx_eye_c3.dat: missing")


def test_inverted_output_fails(codes, measure):
    codes(cursors=(0.1, -0.1, 0.1, 0.1), posts=(0.0, 0.0, 0.0, 0.0))
    measure("eye.py").failed("inverted")


def test_flat_pattern_fails(codes, measure, tmp_path, wrdata):
    codes()
    time, output, _ = waves(0.1, 0.0, 1.3e-9)
    wrdata(tmp_path / "rx_eye_c0.dat", "time", time, {"vout": output, "vpat": 0.3 * np.ones_like(time)})
    measure("eye.py").failed("not a pattern of +1 and -1")


def test_prbs7_sequence():
    bits = prbs7.prbs7()
    text = "".join(map(str, bits))
    assert len(bits) == 127 and sum(bits) == 64
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_pattern_file_is_current():
    path = ROOT / "benches" / "prbs7.inc"
    assert path.read_text() == prbs7.deck_text(prbs7.prbs7())
