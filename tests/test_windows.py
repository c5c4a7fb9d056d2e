"""Gain and offset from transient windows."""

import math

import numpy as np
import pytest

START = 1e-6
SLOT = 2e-6
CODES = 8
STEP = 20e-3
SHORTED = 0.3e-3
TAU = 40e-9


def settle(time, edges, levels, tau=TAU):
    """First-order response to a sequence of levels that change at edges."""
    values = np.full_like(time, levels[0])
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        late = time > edge
        values[late] += (after - before) * (1 - np.exp(-(time[late] - edge) / tau))
    return values


def glitch(time, edges, height=0.5, width=150e-9):
    """A bump after every edge, inside the part of each window that is skipped."""
    values = np.zeros_like(time)
    for edge in edges:
        inside = (time > edge) & (time < edge + width)
        values[inside] += height * np.sin(np.pi * (time[inside] - edge) / width)
    return values


@pytest.fixture
def whole(tmp_path, wrdata, time_grid):
    def make(gains, step=STEP, stop=None, name="whole.dat"):
        stop = stop or START + CODES * SLOT + 0.2e-6
        edges, vin_levels, vout_levels = [], [0.0], [0.05]
        for code, gain in enumerate(gains):
            begin = START + code * SLOT
            edges += [begin, begin + SLOT / 2]
            vin_levels += [SHORTED, SHORTED + step]
            vout_levels += [0.02 + 0.001 * code, 0.02 + 0.001 * code + gain * step]

        # Add the edges as time points, as the breakpoints of a transient would
        time = np.union1d(time_grid(stop, 8e-9), [edge for edge in edges if edge < stop])
        vin = settle(time, edges, vin_levels, tau=1e-9)
        vout = settle(time, edges, vout_levels) + glitch(time, edges)
        return wrdata(tmp_path / name, "time", time, {"vin": vin, "vout": vout})
    return make


def nominal(errors=None):
    errors = errors or [0.0] * CODES
    return [(code + 1) * (1 + error) for code, error in enumerate(errors)]


def gain_run(measure, *extra):
    return measure("windows.py", "gain", *extra, "--start", START, "--slot", SLOT)


def test_gain_known_answer(whole, measure):
    gains = nominal([0.001 * code - 0.002 for code in range(CODES)])
    whole(gains)
    figures = gain_run(measure).passed()
    for code, gain in enumerate(gains):
        assert figures[f"gain_c{code}_vv"] == pytest.approx(gain, rel=1e-4)
    worst = max(abs(20 * math.log10(gain / (code + 1))) for code, gain in enumerate(gains))
    assert figures["gain_err_db"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("worst_code", [0, CODES - 1])
def test_gain_error_takes_the_worst_code(whole, measure, worst_code):
    errors = [0.01] * CODES
    errors[worst_code] = -0.03
    whole(nominal(errors))
    figures = gain_run(measure).passed()
    assert figures["gain_err_db"] == pytest.approx(-20 * math.log10(0.97), rel=1e-3)


def test_swapped_inputs_fail(whole, measure):
    gains = nominal()
    gains[5] = -gains[5]
    whole(gains)
    gain_run(measure).failed("swapped")


def test_small_step_fails(whole, measure):
    whole(nominal(), step=0.5e-3)
    gain_run(measure).failed("below 1 mV")


def test_short_gain_data_fails(whole, measure):
    whole(nominal(), stop=START + 7.5 * SLOT)
    gain_run(measure).failed("before the end of the code 7 step window")


def test_gain_explicit_file_and_codes(whole, measure, tmp_path):
    whole(nominal(), name="other.dat")
    figures = gain_run(measure, tmp_path / "other.dat", "--codes", 4).passed()
    assert sorted(figures) == ["gain_c0_vv", "gain_c1_vv", "gain_c2_vv", "gain_c3_vv", "gain_err_db"]


def test_gain_missing_and_garbled_fail(whole, measure):
    gain_run(measure).failed("whole.dat: missing")
    path = whole(nominal())
    path.write_text(path.read_text().replace("vout", "v_out", 1))
    gain_run(measure).failed("no vector vout")


RAW_WINDOW = (0.2e-6, 0.8e-6)
RAW_OFFSET = -2.4e-3
OFFSETS = [0.1e-3, -0.2e-3, 0.3e-3, -0.05e-3, 0.4e-3, 0.25e-3, -0.6e-3, 0.7e-3]


@pytest.fixture
def cal(tmp_path, wrdata, time_grid):
    def make(stop=None):
        stop = stop or START + CODES * SLOT
        edges = [RAW_WINDOW[1]] + [START + code * SLOT for code in range(CODES)]
        time = np.union1d(time_grid(stop, 8e-9), [edge for edge in edges if edge < stop])
        levels = [8 * RAW_OFFSET, 0.3] + [(code + 1) * offset for code, offset in enumerate(OFFSETS)]
        vout = settle(time, edges, levels) + glitch(time, edges[1:], width=300e-9)
        return wrdata(tmp_path / "cal.dat", "time", time, {"vout": vout})
    return make


def offset_run(measure, raw="0.2e-6:0.8e-6", *extra):
    return measure("windows.py", "offset", "--raw", raw, "--start", START, "--slot", SLOT, *extra)


def test_offset_known_answer(cal, measure):
    cal()
    figures = offset_run(measure).passed()
    assert figures["offset_raw_mv"] == pytest.approx(abs(RAW_OFFSET) * 1e3, rel=1e-3)
    assert figures["offset_cal_mv"] == pytest.approx(abs(OFFSETS[7]) * 1e3, rel=1e-3)
    for code in range(CODES - 1):
        assert figures[f"offset_c{code}_mv"] == pytest.approx(abs(OFFSETS[code]) * 1e3, rel=1e-3)
    assert "offset_c7_mv" not in figures


def test_offset_short_data_fails(cal, measure):
    cal(stop=START + 7.5 * SLOT)
    offset_run(measure).failed("before the end of the code 7 window")


def test_offset_raw_window_checks(cal, measure):
    cal()
    offset_run(measure, "0.8e-6:0.2e-6").failed("empty")
    offset_run(measure, "0.2e-6:30e-6").failed("before the end of the raw window")
    result = offset_run(measure, "0.2e-6")
    assert result.code != 0 and result.stdout == ""
    assert "T0:T1" in result.stderr


def test_offset_missing_and_nan_fail(cal, measure):
    offset_run(measure).failed("cal.dat: missing")
    path = cal()
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = lines[100][:17] + " nan\n"
    path.write_text("".join(lines))
    offset_run(measure).failed("NaN")


STEPPED_GAIN_DECK = """\
gain stepping once per slot, halfway through the shorted half
vinp inp 0 dc 0.9 pulse(0.9 0.91 2u 1n 1n 0.999u 2u)
vinn inn 0 dc 0.9 pulse(0.9 0.89 2u 1n 1n 0.999u 2u)
bamp mid 0 v = (1 + max(0, floor((time - 1.5u) / 2u))) * v(inp,inn) + 0.004
rout mid outp 1k
cout outp 0 1p
vcm outn 0 dc 0.004
.option num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 17u 0 5n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata whole.dat vin vout
.endc
.end
"""


def test_ngspice_stepped_gain(ngspice, measure):
    folder = ngspice(STEPPED_GAIN_DECK)
    figures = measure("windows.py", "gain", "--start", START, "--slot", SLOT, folder=folder).passed()
    for code in range(CODES):
        assert figures[f"gain_c{code}_vv"] == pytest.approx(code + 1, rel=1e-4)
    assert figures["gain_err_db"] < 1e-3
