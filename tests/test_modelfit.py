"""Fit of the behavioural model."""

import math

import numpy as np
import pytest

from measure import modelfit
from measure.wrdata import MeasureError


def sweep(start=1e5, stop=1e10, per_decade=50):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def pair(frequency, gain, natural, quality):
    s = 1j * frequency / natural
    return gain / (1 + s / quality + s * s)


def pair_level(frequency, natural, quality):
    return 20 * math.log10(abs(pair(frequency, 1.0, natural, quality)))


@pytest.mark.parametrize("natural, quality", [(480e6, 0.61), (720e6, 0.37), (400e6, 0.75)])
def test_pole_pair_is_recovered(tmp_path, wrdata, natural, quality):
    frequency = sweep()
    path = wrdata(tmp_path / "ac.dat", "frequency", frequency, {"vout": pair(frequency, 7.7, natural, quality)})
    measured_frequency, gain = modelfit.response(path)
    corner, slope = modelfit.corner_and_slope(measured_frequency, gain)
    fitted_natural, fitted_quality = modelfit.pole_pair(corner, slope)
    print(f"f0 {fitted_natural / 1e6:.2f} MHz, Q {fitted_quality:.4f}")
    assert fitted_natural == pytest.approx(natural, rel=5e-3)
    assert fitted_quality == pytest.approx(quality, rel=5e-3)


def test_one_pole_becomes_a_wide_pair():
    corner = 400e6
    natural, quality = modelfit.pole_pair(corner, -10.0)
    print(f"f0 {natural / 1e6:.0f} MHz, Q {quality:.4f}")
    for point in (10e6, 150e6, 400e6):
        one_pole = -10 * math.log10(1 + (point / corner) ** 2)
        assert pair_level(point, natural, quality) == pytest.approx(one_pole, abs=1e-3)


def test_rising_slope_fails():
    with pytest.raises(MeasureError, match="not falling"):
        modelfit.pole_pair(400e6, 3.0)


def test_no_corner_fails(tmp_path, wrdata):
    frequency = sweep(stop=1e8)
    path = wrdata(tmp_path / "ac.dat", "frequency", frequency, {"vout": pair(frequency, 2.0, 480e6, 0.6)})
    with pytest.raises(MeasureError, match="does not fall 3 dB"):
        modelfit.corner_and_slope(*modelfit.response(path))


def test_level_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        modelfit.level_at(sweep(start=1e7), np.ones(251, dtype=complex), 1e6)


@pytest.mark.parametrize("a3", [-800.0, 500.0])
def test_third_order_sign_and_size(tmp_path, wrdata, time_grid, a3):
    time = time_grid(400e-9, 0.1e-9)
    vin = 0.02 * np.sin(2 * math.pi * 20e6 * time)
    vout = 7.7 * vin + a3 * vin ** 3
    path = wrdata(tmp_path / "hd3.dat", "time", time, {"vin": vin, "vout": vout})
    fitted, hd3_dbc, tone = modelfit.third_order(path)
    print(f"a3 {fitted:.1f}, HD3 {hd3_dbc:.2f} dBc")
    assert fitted == pytest.approx(a3, rel=5e-3)
    assert tone == pytest.approx(0.02, rel=1e-3)
    fundamental = 7.7 * 0.02 + 0.75 * a3 * 0.02 ** 3
    assert hd3_dbc == pytest.approx(20 * math.log10(abs(a3) * 0.02 ** 3 / 4 / fundamental), abs=0.01)


def test_short_tone_fails(tmp_path, wrdata, time_grid):
    time = time_grid(100e-9, 0.1e-9)
    vin = 0.02 * np.sin(2 * math.pi * 20e6 * time)
    path = wrdata(tmp_path / "hd3.dat", "time", time, {"vin": vin, "vout": 8 * vin})
    with pytest.raises(MeasureError, match="shorter than"):
        modelfit.third_order(path)


def test_card_lists_every_parameter():
    text = modelfit.card("rufvga_tt", {"gain_c0": 0.96, "a3": 850.0})
    assert text.splitlines() == [".model rufvga_tt rufvga", "+ gain_c0=0.96", "+ a3=850"]
