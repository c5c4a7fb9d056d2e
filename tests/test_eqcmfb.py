"""Equaliser common-mode loop gains, one Tian probe pair a loop."""

import math

import pytest

from tests.test_loopgain import LOW_POLE, probe_runs, sweep, two_pole

# Unity-gain frequency and phase margin of each loop
LOOPS = {"out": (100e6, 70.0), "bp": (180e6, 55.0), "lp": (60e6, 80.0)}


def write_loops(folder, wrdata, loops=LOOPS, skip=()):
    frequency = sweep()
    for loop, (unity, margin) in loops.items():
        if loop in skip:
            continue
        second = unity * math.tan(math.radians(margin))
        gain = math.hypot(1, unity / LOW_POLE) * math.hypot(1, unity / second)
        runs = probe_runs(frequency, two_pole(frequency, gain, LOW_POLE, second))
        for run, values in zip("vi", runs):
            wrdata(folder / f"eq_cmfb_{loop}_{run}.dat", "frequency", frequency, values)


def expected_margin(unity, margin):
    return margin + math.degrees(math.atan(LOW_POLE / unity))


def test_every_loop_known_margin(measure, tmp_path, wrdata):
    write_loops(tmp_path, wrdata)
    figures = measure("eqcmfb.py").passed()
    for loop, (unity, margin) in LOOPS.items():
        assert figures[f"ugf_{loop}_mhz"] == pytest.approx(unity / 1e6, rel=0.002)
        assert figures[f"pm_{loop}_deg"] == pytest.approx(expected_margin(unity, margin), abs=0.1)
        assert f"dc_gain_{loop}_db" in figures
    assert figures["pm_deg"] == pytest.approx(expected_margin(*LOOPS["bp"]), abs=0.1)


def test_worst_loop_sets_the_margin(measure, tmp_path, wrdata):
    loops = dict(LOOPS, lp=(60e6, 35.0))
    write_loops(tmp_path, wrdata, loops)
    figures = measure("eqcmfb.py").passed()
    assert figures["pm_deg"] == pytest.approx(figures["pm_lp_deg"], abs=1e-9)
    assert figures["pm_deg"] == pytest.approx(expected_margin(60e6, 35.0), abs=0.1)


def test_missing_loop_fails(measure, tmp_path, wrdata):
    write_loops(tmp_path, wrdata, skip=("bp",))
    measure("eqcmfb.py").failed("bp loop: ")


def test_positive_feedback_in_one_loop_fails(measure, tmp_path, wrdata):
    write_loops(tmp_path, wrdata)
    frequency = sweep()
    runs = probe_runs(frequency, -two_pole(frequency, 1e4, LOW_POLE, 200e6))
    for run, values in zip("vi", runs):
        wrdata(tmp_path / f"eq_cmfb_lp_{run}.dat", "frequency", frequency, values)
    measure("eqcmfb.py").failed("lp loop: ")


def test_fewer_loops(measure, tmp_path, wrdata):
    write_loops(tmp_path, wrdata, skip=("lp",))
    figures = measure("eqcmfb.py", "--loops", "out", "bp").passed()
    assert not any("_lp_" in name for name in figures)
