"""Receive path offset at the equaliser's input after calibration."""

import numpy as np
import pytest

START = 2.15e-6
SLOT = 50e-9
CODES = 8


@pytest.fixture
def slots(tmp_path, wrdata):
    def make(amp, eq, stop=None):
        """Output of amp + N*eq volts in each slot, boost 0 then boost 3, with steps between samples."""
        time = np.linspace(0, stop or START + 2 * CODES * SLOT, 20001)
        vout = np.zeros_like(time)
        for order, (own, equaliser) in enumerate(zip(amp, eq)):
            for code in range(CODES):
                start = START + (order * CODES + code) * SLOT
                inside = (time >= start) & (time < start + SLOT)
                vout[inside] = own + (code + 1) * equaliser
        wrdata(tmp_path / "rx_cal.dat", "time", time, {"vout": vout})
        return tmp_path
    return make


def run(measure):
    return measure("rxoffset.py", "--start", START, "--slot", SLOT)


def test_split_into_amplifier_and_equaliser(slots, measure):
    slots(amp=[2e-3, 2e-3], eq=[0.3e-3, -0.6e-3])
    figures = run(measure).passed()
    assert figures["eq_offset_b0_mv"] == pytest.approx(0.3, abs=0.005)
    assert figures["eq_offset_b3_mv"] == pytest.approx(0.6, abs=0.005)
    assert figures["amp_offset_b0_mv"] == pytest.approx(2.0, abs=0.005)
    assert figures["eq_offset_mv"] == pytest.approx(0.6, abs=0.005)
    # code 0 at boost 0: (2 + 0.3) mV over N = 1
    assert figures["offset_b0_c0_mv"] == pytest.approx(2.3, abs=0.005)
    assert figures["offset_mv"] == pytest.approx(2.3, abs=0.005)


def test_short_run_fails(slots, measure):
    slots(amp=[0, 0], eq=[0, 0], stop=START + 12 * SLOT)
    run(measure).failed("before the end")
