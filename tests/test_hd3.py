"""Third harmonic measurement."""

import math

import numpy as np
import pytest

F0 = 20e6
GAIN = 8.0
CUBIC = 800.0
AMPLITUDE = 0.02


def expected_hd3(gain, cubic, amplitude):
    first = gain * amplitude - 0.75 * cubic * amplitude ** 3
    third = 0.25 * cubic * amplitude ** 3
    return 20 * math.log10(third / first), 2 * first


def cubic_wave(time, amplitude=AMPLITUDE, frequency=F0, delay=1e-9):
    """Cubic amplifier driven by a sine, with offsets and a delay."""
    vin = amplitude * np.sin(2 * np.pi * frequency * time)
    late = amplitude * np.sin(2 * np.pi * frequency * (time - delay))
    vout = 0.013 + GAIN * late - CUBIC * late ** 3
    return vin + 0.002, vout


@pytest.fixture
def tone(tmp_path, wrdata, time_grid):
    def make(stop=10.37 / F0, step=0.5e-9, name="hd3.dat", invert=False, **options):
        time = time_grid(stop, step)
        vin, vout = cubic_wave(time, **options)
        if invert:
            vout = -vout
        return wrdata(tmp_path / name, "time", time, {"vin": vin, "vout": vout})
    return make


def test_cubic_known_answer(tone, measure):
    tone()
    figures = measure("hd3.py").passed()
    hd3, vppd = expected_hd3(GAIN, CUBIC, AMPLITUDE)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.05)
    assert figures["out_vppd"] == pytest.approx(vppd, rel=1e-4)


def test_more_periods_and_explicit_path(tone, measure, tmp_path):
    tone(name="other.dat")
    figures = measure("hd3.py", tmp_path / "other.dat", "--periods", 8).passed()
    assert figures["hd3_dbc"] == pytest.approx(expected_hd3(GAIN, CUBIC, AMPLITUDE)[0], abs=0.05)


def test_other_fundamental(tone, measure):
    tone(frequency=5e6, stop=6.2 / 5e6, step=2e-9)
    figures = measure("hd3.py", "--f0", 5e6).passed()
    assert figures["hd3_dbc"] == pytest.approx(expected_hd3(GAIN, CUBIC, AMPLITUDE)[0], abs=0.05)


def test_swapped_inputs_fail(tone, measure):
    tone(invert=True)
    measure("hd3.py").failed("inverted")


def test_no_tone_at_f0_fails(tone, measure):
    tone(frequency=10e6)
    measure("hd3.py").failed("no tone")


def test_short_span_fails(tone, measure):
    tone(stop=3.5 / F0)
    measure("hd3.py").failed("shorter than 4 periods")


def test_coarse_steps_fail(tone, measure):
    tone(step=8e-9)
    measure("hd3.py").failed("too coarse")


def test_truncated_row_fails(tone, measure):
    path = tone()
    path.write_text(path.read_text()[:-9])
    measure("hd3.py").failed("truncated")


def test_missing_and_garbled_fail(tone, measure):
    measure("hd3.py").failed("missing")
    path = tone()
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e", "#", 1)
    path.write_text("".join(lines))
    measure("hd3.py").failed("not numeric")


CUBIC_DECK = """\
cubic amplifier for the hd3 measurement
vinp inp 0 dc 0.9 sin(0.9 {half} 20meg)
vinn inn 0 dc 0.9 sin(0.9 -{half} 20meg)
bamp outp outn v = {gain}*v(inp,inn) - {cubic}*v(inp,inn)*v(inp,inn)*v(inp,inn)
rcm outn 0 1k
.option num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{stop}
tran 0.1n 400n 0 0.2n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata hd3.dat vin vout
.endc
.end
"""


def cubic_deck(stop=""):
    return CUBIC_DECK.format(half=AMPLITUDE / 2, gain=GAIN, cubic=CUBIC, stop=stop)


def test_ngspice_cubic(ngspice, measure):
    folder = ngspice(cubic_deck())
    figures = measure("hd3.py", "--tstop", 400e-9, folder=folder).passed()
    hd3, vppd = expected_hd3(GAIN, CUBIC, AMPLITUDE)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.1)
    assert figures["out_vppd"] == pytest.approx(vppd, rel=1e-3)


def test_ngspice_stopped_early_fails(ngspice, measure):
    folder = ngspice(cubic_deck("stop when time > 270n"))
    measure("hd3.py", "--tstop", 400e-9, folder=folder).failed("before the stop time")
    measure("hd3.py", "--periods", 4, folder=folder).passed()
    measure("hd3.py", "--periods", 6, folder=folder).failed("shorter")
