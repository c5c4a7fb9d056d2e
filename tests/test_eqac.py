"""Equaliser gain, lift, f0 and Q per boost code."""

import math

import numpy as np
import pytest

CODES = 4
F0 = 410e6
Q = 0.72
POLE = 1e9


def sweep(start=1e5, stop=10e9, per_decade=40):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def band(frequency, f0=F0, q=Q):
    ratio = 1j * frequency / f0
    return (ratio / q) / (1 + ratio / q + ratio ** 2)


@pytest.fixture
def codes(tmp_path, wrdata):
    def make(gain=1.0, q=Q, sign=1, skip=()):
        frequency = sweep()
        for code in range(CODES):
            if code in skip:
                continue
            # the band-pass node is inverted, so the boost units take it crossed
            vout = sign * gain * (1 + code / 2 * band(frequency, q=q)) / (1 + 1j * frequency / POLE)
            wrdata(tmp_path / f"eq_ac_c{code}.dat", "frequency", frequency,
                   {"vout": vout, "vbp": -band(frequency, q=q)})
        return tmp_path
    return make


def test_known_response(codes, measure):
    codes()
    figures = measure("eqac.py").passed()
    for code in range(CODES):
        assert figures[f"gain_c{code}_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["f0_mhz"] == pytest.approx(F0 / 1e6, rel=0.005)
    assert figures["q"] == pytest.approx(Q, rel=0.02)
    assert figures["bw_c0_mhz"] == pytest.approx(POLE / 1e6, rel=0.005)
    assert figures["peaking_db"] == pytest.approx(0.0, abs=1e-6)
    for code in range(1, CODES):
        # the output pole is common to every code, so it cancels in the lift
        assert figures[f"lift_c{code}_db"] == pytest.approx(20 * math.log10(1 + code / 2), abs=0.05)


def test_q_follows_the_band(codes, measure):
    codes(q=1.5)
    assert measure("eqac.py").passed()["q"] == pytest.approx(1.5, rel=0.02)


def test_swapped_output_fails(codes, measure):
    codes(sign=-1)
    measure("eqac.py").failed("swapped")


def test_missing_code_fails(codes, measure):
    codes(skip=[3])
    measure("eqac.py").failed("eq_ac_c3.dat: missing")
