"""Loop gain by Tian's method."""

import math

import numpy as np
import pytest

UGF = 100e6
LOW_POLE = 10e3


def sweep(start=1.0, stop=10e9, per_decade=50):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def probe_runs(frequency, loop):
    """Probe node voltages and currents of both runs for a loop of return ratio T.

    The loop drives node a through an output impedance, and node b loads it
    with an input impedance that also controls the loop. The probe source has
    its positive terminal at a and the current source injects into a. Both
    sides of the common-mode probe read the same, as in a loop without mismatch.
    """
    output = 200.0
    load = 5e3 / (1 + 2j * math.pi * frequency * 5e3 * 100e-15)
    forward = -loop * (load + output) / load
    runs = []
    for v_ac, i_ac in ((1.0, 0.0), (0.0, 1.0)):
        v_b = (i_ac - v_ac / output) / ((1 - forward) / output + 1 / load)
        voltage, current = v_b + v_ac, v_b / load
        runs.append({"vprobep": voltage, "vproben": voltage, "iprobep": current, "iproben": current})
    return runs


@pytest.fixture
def loop(tmp_path, wrdata):
    def make(gain=None, second=None, frequency=None, sign=1.0, names=("cmfb_v.dat", "cmfb_i.dat")):
        frequency = sweep() if frequency is None else frequency
        second = second or UGF * math.sqrt(3)
        if gain is None:
            gain = math.hypot(1, UGF / LOW_POLE) * math.hypot(1, UGF / second)
        response = sign * two_pole(frequency, gain, LOW_POLE, second)
        for name, run in zip(names, probe_runs(frequency, response)):
            wrdata(tmp_path / name, "frequency", frequency, run)
        return tmp_path
    return make


@pytest.mark.parametrize("angle", [30, 45, 60])
def test_two_pole_known_margin(loop, measure, angle):
    second = UGF / math.tan(math.radians(angle))
    gain = math.hypot(1, UGF / LOW_POLE) * math.hypot(1, UGF / second)
    loop(gain=gain, second=second)
    figures = measure("loopgain.py").passed()
    assert figures["ugf_mhz"] == pytest.approx(UGF / 1e6, rel=0.002)
    assert figures["pm_deg"] == pytest.approx(90 - angle + math.degrees(math.atan(LOW_POLE / UGF)), abs=0.1)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_dc_gain_is_read_at_the_first_point(loop, measure):
    gain = math.hypot(1, UGF / LOW_POLE) * math.sqrt(4 / 3)
    loop(frequency=sweep(start=LOW_POLE))
    figures = measure("loopgain.py").passed()
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain / math.sqrt(2)), abs=0.01)


def test_no_crossover_in_sweep_fails(loop, measure):
    loop(frequency=sweep(stop=50e6))
    measure("loopgain.py", "--fstop", 50e6).failed("stays above 1")


def test_no_loop_fails(loop, measure):
    loop(gain=0.5)
    measure("loopgain.py").failed("no loop")


def test_positive_feedback_fails(loop, measure):
    loop(sign=-1.0)
    measure("loopgain.py").failed("positive feedback")


def test_missing_file_fails(loop, measure, tmp_path):
    loop()
    (tmp_path / "cmfb_i.dat").unlink()
    measure("loopgain.py").failed("cmfb_i.dat: missing")


def test_truncated_files_fail(loop, measure, tmp_path, wrdata):
    loop()
    path = tmp_path / "cmfb_v.dat"
    text = path.read_text()
    path.write_text(text[:-30])
    measure("loopgain.py").failed("truncated")

    path.write_text(text.rsplit("\n", 40)[0] + "\n")
    measure("loopgain.py").failed("before the stop frequency")
    measure("loopgain.py", "--fstop", 1e9).failed("different sweeps")


def test_garbled_file_fails(loop, measure, tmp_path):
    loop()
    path = tmp_path / "cmfb_v.dat"
    path.write_text(path.read_text().replace("vprobep", "vprobe_x", 1))
    measure("loopgain.py").failed("is real, expected complex")


def test_explicit_paths(loop, measure, tmp_path):
    loop(names=("run_v.dat", "run_i.dat"))
    figures = measure("loopgain.py", tmp_path / "run_v.dat", tmp_path / "run_i.dat").passed()
    assert figures["ugf_mhz"] == pytest.approx(UGF / 1e6, rel=0.002)


PROBE_DECK = """\
two-pole loop broken by a Tian probe
g1 n1 0 b 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 a n1 0 {gm2}
r2 a 0 {r2}
c2 a 0 {c2}
vtian a b dc 0 ac 1
itian 0 a dc 0 ac 0
rin b 0 {rin}
cin b 0 {cin}
.option num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
let vprobe = v(a)
let iprobe = i(vtian)
wrdata cmfb_v.dat vprobe iprobe
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 40 1k 10g
let vprobe = v(a)
let iprobe = i(vtian)
wrdata cmfb_i.dat vprobe iprobe
.endc
.end
"""

ELEMENTS = {"gm1": 1e-3, "r1": 100e3, "c1": 1.6e-12, "gm2": 1e-3, "r2": 10e3, "c2": 30e-15,
            "rin": 10e3, "cin": 35e-15}


def element_loop(frequency):
    """Return ratio of the probe deck from its elements."""
    s = 2j * math.pi * np.asarray(frequency)
    e = ELEMENTS
    first = e["gm1"] * e["r1"] / (1 + s * e["r1"] * e["c1"])
    shunt = 1 / (1 / e["r2"] + 1 / e["rin"])
    second = e["gm2"] * shunt / (1 + s * shunt * (e["c2"] + e["cin"]))
    return first * second


ONE_PROBE = ("--voltage", "vprobe", "--current", "iprobe")


def crossover(loop):
    """Unity-gain frequency and phase margin of a return ratio, by bisection on |T| = 1."""
    low, high = 1e6, 10e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(np.angle(loop(low)))


def test_ngspice_probe(ngspice, measure):
    folder = ngspice(PROBE_DECK.format(**ELEMENTS))
    figures = measure("loopgain.py", *ONE_PROBE, folder=folder).passed()
    unity, margin = crossover(element_loop)

    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.002)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(element_loop(1e3))), abs=0.01)


def test_ngspice_probe_with_swapped_runs_fails(ngspice, measure):
    folder = ngspice(PROBE_DECK.format(**ELEMENTS))
    measure("loopgain.py", folder / "cmfb_i.dat", folder / "cmfb_v.dat", *ONE_PROBE).failed("positive feedback")


def test_unpaired_probe_names_fail(loop, measure):
    loop()
    measure("loopgain.py", "--voltage", "vprobep", "vproben", "--current", "iprobep").failed("same number")


def test_missing_side_fails(loop, measure, tmp_path, wrdata):
    loop()
    frequency = sweep()
    runs = probe_runs(frequency, two_pole(frequency, 1e4, LOW_POLE, UGF * math.sqrt(3)))
    del runs[1]["iproben"]
    wrdata(tmp_path / "cmfb_i.dat", "frequency", frequency, runs[1])
    measure("loopgain.py").failed("no vector iproben")


TWO_SIDED_DECK = """\
common-mode loop through two wires, broken by a Tian probe in each
g1p n1 0 bp 0 {g1p}
g1n n1 0 bn 0 {g1n}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2p 0 ap n1 0 {gm2}
g2n 0 an n1 0 {gm2}
r2p ap 0 {r2p}
c2p ap 0 {c2p}
r2n an 0 {r2n}
c2n an 0 {c2n}
vtianp ap bp dc 0 ac 1
itianp 0 ap dc 0 ac 0
vtiann an bn dc 0 ac 1
itiann 0 an dc 0 ac 0
rinp bp 0 {rinp}
cinp bp 0 {cinp}
rinn bn 0 {rinn}
cinn bn 0 {cinn}
.option num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
let vprobep = v(ap)
let vproben = v(an)
let iprobep = i(vtianp)
let iproben = i(vtiann)
wrdata cmfb_v.dat vprobep vproben iprobep iproben
alter @vtianp[acmag] = 0
alter @vtiann[acmag] = 0
alter @itianp[acmag] = 1
alter @itiann[acmag] = 1
ac dec 40 1k 10g
let vprobep = v(ap)
let vproben = v(an)
let iprobep = i(vtianp)
let iproben = i(vtiann)
wrdata cmfb_i.dat vprobep vproben iprobep iproben
.endc
.end
"""

# The sides differ in their output resistance and capacitance, as mismatch would make them
SIDES = {"g1p": 0.5e-3, "g1n": 0.5e-3, "r1": 100e3, "c1": 1.6e-12, "gm2": 1e-3, "r2p": 14e3, "c2p": 20e-15,
         "r2n": 6e3, "c2n": 60e-15, "rinp": 10e3, "cinp": 35e-15, "rinn": 10e3, "cinn": 35e-15}

# Mismatch in the loop input too: the sides' sense gains and loads differ
SENSE = dict(SIDES, g1p=0.51e-3, g1n=0.49e-3, rinp=11e3, cinp=38e-15, rinn=9e3, cinn=32e-15)


def two_sided_loop(frequency, elements=SIDES):
    """Return ratio of the first stage's controlled sources, which sense both wires."""
    s = 2j * math.pi * np.asarray(frequency)
    e = elements
    first = e["r1"] / (1 + s * e["r1"] * e["c1"])

    def side(name):
        shunt = 1 / e[f"r2{name}"] + 1 / e[f"rin{name}"] + s * (e[f"c2{name}"] + e[f"cin{name}"])
        return e[f"g1{name}"] / shunt

    return first * e["gm2"] * (side("p") + side("n"))


def test_ngspice_two_sided_probe(ngspice, measure):
    folder = ngspice(TWO_SIDED_DECK.format(**SIDES))
    figures = measure("loopgain.py", folder=folder).passed()
    unity, margin = crossover(lambda frequency: two_sided_loop(frequency, SIDES))

    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.002)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(two_sided_loop(1e3))), abs=0.01)

    # Check that one side alone misreads the same loop as positive feedback
    measure("loopgain.py", "--voltage", "vprobep", "--current", "iprobep", folder=folder).failed("positive feedback")


def test_ngspice_two_sided_probe_with_sense_mismatch(ngspice, measure):
    folder = ngspice(TWO_SIDED_DECK.format(**SENSE))
    figures = measure("loopgain.py", folder=folder).passed()
    unity, margin = crossover(lambda frequency: two_sided_loop(frequency, SENSE))

    # Check the crossover only, because the differential excursion caps the level at low frequency
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_rising_phase_margin_is_wrapped(measure, tmp_path, wrdata):
    # Three right-half-plane poles lift the phase to 232.6 degrees at the crossover
    frequency = sweep()
    response = 100 / (1 - 1j * frequency / 1e6) ** 3
    for name, run in zip(("cmfb_v.dat", "cmfb_i.dat"), probe_runs(frequency, response)):
        wrdata(tmp_path / name, "frequency", frequency, run)
    figures = measure("loopgain.py").passed()
    unity = 1e6 * math.sqrt(100 ** (2 / 3) - 1)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.002)
    assert figures["pm_deg"] == pytest.approx(3 * math.degrees(math.atan(unity / 1e6)) - 180, abs=0.1)
