#!/usr/bin/env python3
"""Fit of the behavioural model to the transistor runs."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.hd3 import harmonic, resample  # noqa: E402
from measure.wrdata import MeasureError, first_fall, read  # noqa: E402

FIT_HZ = 1e6
COMPARE_HZ = (10e6, 150e6)
HALF_POWER_DB = 10 * math.log10(2)
SLOPE_SPAN_DECADES = 0.07
TONE_HZ = 20e6
TONE_PERIODS = 4
TONE_POINTS = 256

# Smallest (f3/f0)^2 of a fit: a response no steeper than one pole at its -3 dB point
# is held as a pole pair with f0 = 100 f3, which is one pole in all but name.
MIN_RATIO = 1e-4


def response(path):
    """Frequency and complex differential gain of an AC data file."""
    wave = read(path, "frequency")
    gain = wave.vector(wave.only_vector(), "complex")
    if np.any(gain == 0):
        raise MeasureError(f"{path}: gain is exactly zero")
    return wave.scale, gain


def level_at(frequency, gain, point):
    """Gain in dB at one frequency, interpolated in log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:.6g} Hz lies outside the sweep")
    level = 20 * np.log10(np.abs(gain))
    return float(np.interp(math.log10(point), np.log10(frequency), level))


def corner_and_slope(frequency, gain):
    """-3 dB frequency above 1 MHz and the slope of the gain there, in dB a decade."""
    level = 20 * np.log10(np.abs(gain))
    reference = level_at(frequency, gain, FIT_HZ)
    corner = first_fall(frequency, level, FIT_HZ, reference - HALF_POWER_DB)
    if corner is None:
        raise MeasureError(f"gain does not fall 3 dB below its 1 MHz value by {frequency[-1]:.6g} Hz")

    # Fit a parabola to the points near the corner
    offset = np.log10(frequency) - math.log10(corner)
    near = np.abs(offset) <= SLOPE_SPAN_DECADES
    if np.count_nonzero(near) < 4:
        raise MeasureError(f"fewer than 4 points within {SLOPE_SPAN_DECADES} decade of {corner:.6g} Hz")
    slope = float(np.polyfit(offset[near], level[near], 2)[1])
    return corner, slope


def pole_pair(corner, slope):
    """Natural frequency and Q of H = 1/(1 + s/(w0 Q) + s^2/w0^2) with this -3 dB point and slope.

    At the -3 dB point the slope of such a pole pair is -10 (1 + u^2) dB a decade, with u = (f3/f0)^2.
    """
    if not slope < 0:
        raise MeasureError(f"slope at the -3 dB point is {slope:.3f} dB a decade, not falling")
    ratio = math.sqrt(max(-slope / 10 - 1, 0.0))
    ratio = max(ratio, MIN_RATIO)
    damping = 2 - (1 - ratio) ** 2
    if damping <= 0:
        raise MeasureError(f"slope {slope:.3f} dB a decade at the -3 dB point fits no pole pair")
    return corner / math.sqrt(ratio), math.sqrt(ratio / damping)


def third_order(path):
    """Third-order coefficient a3 (V/V^3) of vout = a1 vin + a3 vin^3 from a tone at 20 MHz.

    The sign comes from the phase of the third harmonic against the cube of the fundamental;
    a compressing amplifier gives a negative a3.
    """
    wave = read(path, "time")
    time = wave.scale
    vin = wave.vector("vin")
    vout = wave.vector("vout")
    stop = time[-1]
    start = stop - TONE_PERIODS / TONE_HZ
    if time[0] > start:
        raise MeasureError(f"{path}: shorter than {TONE_PERIODS} periods of the tone")

    count = TONE_POINTS * TONE_PERIODS
    grid = start + (stop - start) * np.arange(count) / count
    first = harmonic(grid, resample(time, vin, grid), TONE_HZ)
    third = harmonic(grid, resample(time, vout, grid), 3 * TONE_HZ)
    out_first = harmonic(grid, resample(time, vout, grid), TONE_HZ)
    if abs(first) == 0 or abs(out_first) == 0:
        raise MeasureError(f"{path}: no tone at {TONE_HZ:.6g} Hz")
    if abs(third) == 0:
        raise MeasureError(f"{path}: third harmonic is exactly zero")

    ratio = third / first ** 3
    sign = 1.0 if ratio.real >= 0 else -1.0
    hd3_dbc = 20 * math.log10(abs(third) / abs(out_first))
    return sign * 4 * abs(ratio), hd3_dbc, abs(first)


def card(name, parameters):
    """ngspice model card for the compiled model."""
    lines = [f".model {name} rufvga"]
    lines += [f"+ {key}={value:.8g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"
