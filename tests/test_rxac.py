"""Receive path gain, bandwidth, lift and noise per boost code."""

import math

import numpy as np
import pytest

CODES = 4
F0 = 420e6
Q = 0.72
POLE = 700e6
GAIN = 8.0


def sweep(start=1e5, stop=10e9, per_decade=40):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def band(frequency, f0=F0):
    ratio = 1j * frequency / f0
    return (ratio / Q) / (1 + ratio / Q + ratio ** 2)


def response(frequency, code, gain=GAIN, pole=POLE, f0=F0):
    """Feedthrough plus k/2 of the band-pass node, behind one pole."""
    return gain * (1 + code / 2 * band(frequency, f0)) / (1 + 1j * frequency / pole)


def rawfile(path, density, frequency=10e6):
    """One-point ngspice ASCII rawfile of the input and output noise densities."""
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 3", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tinoise_spectrum\tvoltage-density",
             "\t2\tonoise_spectrum\tvoltage-density", "Values:",
             f" 0\t{frequency:.15e}", f"\t{density:.15e}", f"\t{GAIN * density:.15e}"]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def codes(tmp_path, wrdata):
    def make(gains=None, f0s=None, poles=None, skip=(), noise=(28e-9, 35e-9)):
        frequency = sweep()
        gains = gains or [GAIN] * CODES
        poles = poles or [POLE] * CODES
        f0s = f0s or [F0] * CODES
        for code in range(CODES):
            if code in skip:
                continue
            # the band-pass node is inverted, so the boost units take it crossed
            vectors = {"vout": response(frequency, code, gains[code], poles[code], f0s[code]),
                       "vbp": -band(frequency, f0s[code])}
            wrdata(tmp_path / f"rx_ac_c{code}.dat", "frequency", frequency, vectors)
        for code, density in zip((0, 3), noise):
            rawfile(tmp_path / f"rx_noise_c{code}.raw", density)
        return tmp_path
    return make


def test_known_response(codes, measure):
    codes()
    figures = measure("rxac.py").passed()
    for code in range(CODES):
        assert figures[f"gain_c{code}_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert figures["f0_mhz"] == pytest.approx(F0 / 1e6, rel=0.005)
    for code in range(1, CODES):
        assert figures[f"lift_c{code}_db"] == pytest.approx(20 * math.log10(1 + code / 2), abs=0.05)
    assert figures["bw_c0_mhz"] == pytest.approx(POLE / 1e6, rel=0.005)
    assert figures["bw_c3_mhz"] > figures["bw_c0_mhz"]
    assert figures["vn_c0_nv"] == pytest.approx(28.0, rel=1e-6)
    assert figures["vn_c3_nv"] == pytest.approx(35.0, rel=1e-6)


def test_lift_is_read_at_each_codes_own_f0(codes, measure):
    codes(f0s=[F0, F0, F0, 1.3 * F0])
    figures = measure("rxac.py").passed()
    assert figures["lift_c3_db"] == pytest.approx(20 * math.log10(2.5), abs=0.1)
    assert figures["f0_mhz"] == pytest.approx(F0 / 1e6, rel=0.005)


def test_swapped_output_fails(codes, measure):
    codes(gains=[GAIN, GAIN, -GAIN, GAIN])
    measure("rxac.py").failed("swapped")


def test_missing_code_fails(codes, measure):
    codes(skip=[2])
    measure("rxac.py").failed("rx_ac_c2.dat: missing")


def test_missing_noise_fails(codes, measure, tmp_path):
    codes()
    (tmp_path / "rx_noise_c3.raw").unlink()
    measure("rxac.py").failed("rx_noise_c3.raw: missing")


def test_noise_at_wrong_frequency_fails(codes, measure, tmp_path):
    codes()
    rawfile(tmp_path / "rx_noise_c0.raw", 30e-9, frequency=1e6)
    measure("rxac.py").failed("expected 1e+07 Hz")


def test_short_sweep_fails(codes, measure, tmp_path, wrdata):
    codes()
    frequency = sweep(stop=5e9)
    wrdata(tmp_path / "rx_ac_c1.dat", "frequency", frequency,
           {"vout": response(frequency, 1), "vbp": -band(frequency)})
    measure("rxac.py").failed("differs from code 0")


def test_no_fall_within_sweep_fails(codes, measure):
    codes(poles=[40e9, POLE, POLE, POLE])
    measure("rxac.py").failed("code 0 does not fall 3 dB")


def test_sweep_to_stop_frequency(codes, measure):
    codes()
    measure("rxac.py", "--fstop", 20e9).failed("to 2e+10 Hz")
