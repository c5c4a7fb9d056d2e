"""Input-referred noise per code and the pairs' flicker share."""

import math

import pytest

PAIR = "onoise.m.xdut.xcore.xgm.xu{unit}.xgm.xm{side}.msky130_fd_pr__nfet_01v8"
LOAD = "onoise.m.xdut.xcore.xload.xgm.xm{side}.msky130_fd_pr__nfet_01v8"
CASCODE = "onoise.m.xdut.xcore.xgm.xu0.xgm.xc1.msky130_fd_pr__nfet_01v8"
NEXT = "onoise.m.xnext.xgm.xu0.xgm.xm1.msky130_fd_pr__nfet_01v8"


def rawfile(path, values, points=1, flags="real", unit="voltage^2-density", frequency=1e7):
    """Write a one-point ngspice ASCII rawfile of noise densities."""
    names = ["frequency", *values]
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines.append("\t0\tfrequency\tfrequency")
    lines += [f"\t{index}\t{name}\t{unit}" for index, name in enumerate(names) if index]
    lines.append("Values:")
    numbers = [frequency, *values.values()]
    lines.append(f" 0\t{numbers[0]:.15e}")
    lines += [f"\t{number:.15e}" for number in numbers[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


CODES = 8


def code_noise(code):
    """Input-referred noise in nV/rtHz of code k, falling with the gain."""
    return 8.0 + 60.0 / (code + 1)


def write_codes(folder, densities=None, unit="voltage-density", skip=()):
    densities = densities or [code_noise(code) for code in range(CODES)]
    for code, density in enumerate(densities):
        if code in skip:
            continue
        value = density * 1e-9
        if unit == "voltage^2-density":
            value = value ** 2
        rawfile(folder / f"noise_c{code}.raw", {"inoise_spectrum": value, "onoise_spectrum": 8 * value},
                unit=unit)


@pytest.fixture(autouse=True)
def codes(tmp_path):
    write_codes(tmp_path)


def noise(total=1e-16, flicker=1e-18, thermal=3e-18):
    values = {"inoise_spectrum": 1.5e-18}
    for unit in range(8):
        for side in (1, 2):
            values[PAIR.format(unit=unit, side=side) + ".1overf"] = flicker
            values[PAIR.format(unit=unit, side=side) + ".id"] = thermal
    for side in (1, 2):
        values[LOAD.format(side=side) + ".1overf"] = flicker
    values[CASCODE + ".1overf"] = 5e-18
    values[NEXT + ".1overf"] = 7e-18
    values["onoise_spectrum"] = total
    return values


def test_known_share(measure, tmp_path):
    rawfile(tmp_path / "noise_10mhz.raw", noise())
    figures = measure("noiseshare.py").passed()
    assert figures["pair_devices"] == 18
    assert figures["pair_flicker_pct"] == pytest.approx(18.0, abs=0.01)


@pytest.mark.parametrize("flicker", [0.5e-18, 2e-18])
def test_share_scales_with_flicker(measure, tmp_path, flicker):
    rawfile(tmp_path / "noise_10mhz.raw", noise(flicker=flicker))
    figures = measure("noiseshare.py").passed()
    assert figures["pair_flicker_pct"] == pytest.approx(1800 * flicker / 1e-16, abs=0.01)


def test_no_flicker_gives_zero(measure, tmp_path):
    rawfile(tmp_path / "noise_10mhz.raw", noise(flicker=0))
    assert measure("noiseshare.py").passed()["pair_flicker_pct"] == 0


def test_missing_file_fails(measure):
    measure("noiseshare.py").failed("missing")


def test_garbled_value_fails(measure, tmp_path):
    path = rawfile(tmp_path / "noise_10mhz.raw", noise())
    path.write_text(path.read_text().replace("e-18", "e-1x", 1))
    measure("noiseshare.py").failed("not numeric")


def test_truncated_file_fails(measure, tmp_path):
    path = rawfile(tmp_path / "noise_10mhz.raw", noise())
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    measure("noiseshare.py").failed("truncated")


def test_no_pair_device_fails(measure, tmp_path):
    values = {name: value for name, value in noise().items() if ".xm" not in name or "xnext" in name}
    rawfile(tmp_path / "noise_10mhz.raw", values)
    measure("noiseshare.py").failed("no flicker term")


def test_missing_total_fails(measure, tmp_path):
    values = noise()
    del values["onoise_spectrum"]
    rawfile(tmp_path / "noise_10mhz.raw", values)
    measure("noiseshare.py").failed("onoise_spectrum")


def test_several_points_fail(measure, tmp_path):
    rawfile(tmp_path / "noise_10mhz.raw", noise(), points=2)
    measure("noiseshare.py").failed("expected one")


def extracted_netlist(path):
    """An extracted core: renumbered devices and inner nets, the pair found by its length."""
    path.write_text("\n".join([
        "* extracted",
        ".subckt rufvga_core inp inn outp outn vss",
        "X0 m1_10_20# m1_11_21# m1_12_22# vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4",
        "X1 m1_13_23# m1_14_24# m1_15_25# vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4",
        "X2 outn vbnc m1_16_26# vss sky130_fd_pr__nfet_01v8 w=16 l=0.8 nf=2",
        "X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=294 l=0.18 nf=98",
        ".ends",
        ""]))


def extracted_noise(flicker=1e-18):
    device = "onoise.m.xdut.xcore.x{index}.msky130_fd_pr__nfet_01v8"
    values = {"inoise_spectrum": 1.5e-18}
    for index in range(4):
        values[device.format(index=index) + ".1overf"] = flicker * (index + 1)
    values["onoise_spectrum"] = 1e-16
    return values


def test_extracted_pairs_by_length(measure, tmp_path):
    extracted_netlist(tmp_path / "cells.spice")
    rawfile(tmp_path / "noise_10mhz.raw", extracted_noise())
    figures = measure("noiseshare.py").passed()
    # X0 and X1 are the pair; the cascode X2 and the dummies X3 are not
    assert figures["pair_devices"] == 2
    assert figures["pair_flicker_pct"] == pytest.approx(3.0, abs=0.01)


def test_extracted_top_pairs(measure, tmp_path):
    # The drawn top is flat: the comparator's 0.18 um devices are not the pair, and the devices sit under xdut
    (tmp_path / "cells.spice").write_text("\n".join([
        ".subckt rufvga_core inp inn outp outn vss",
        "X0 a b c vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4",
        ".ends",
        ".subckt rufvga vdd vss inp inn outp outn",
        "X0 m1_10_20# m1_11_21# m1_12_22# vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4",
        "X1 m1_13_23# m1_14_24# m1_15_25# vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4",
        "X2 pn cmp_en cn vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2",
        "X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=294 l=0.18 nf=98",
        ".ends",
        ""]))
    values = extracted_noise()
    values = {name.replace("xdut.xcore.", "xdut."): value for name, value in values.items()}
    rawfile(tmp_path / "noise_10mhz.raw", values)
    figures = measure("noiseshare.py").passed()
    assert figures["pair_devices"] == 2
    assert figures["pair_flicker_pct"] == pytest.approx(3.0, abs=0.01)


def test_extracted_without_pair_fails(measure, tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt rufvga_core outp outn vss\n"
        "X2 outn vbnc d1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.8\n.ends\n")
    rawfile(tmp_path / "noise_10mhz.raw", extracted_noise())
    measure("noiseshare.py").failed()


@pytest.mark.parametrize("unit", ["voltage-density", "voltage^2-density"])
def test_every_code_known_noise(measure, tmp_path, unit):
    write_codes(tmp_path, unit=unit)
    rawfile(tmp_path / "noise_10mhz.raw", noise())
    figures = measure("noiseshare.py").passed()
    for code in range(CODES):
        assert figures[f"vn_c{code}_nv"] == pytest.approx(code_noise(code), rel=1e-5)
    assert figures["pair_flicker_pct"] == pytest.approx(18.0, abs=0.01)


def test_codes_are_kept_apart(measure, tmp_path):
    densities = [code_noise(code) for code in range(CODES)]
    densities[3] = 123.0
    write_codes(tmp_path, densities)
    rawfile(tmp_path / "noise_10mhz.raw", noise())
    figures = measure("noiseshare.py").passed()
    assert figures["vn_c3_nv"] == pytest.approx(123.0, rel=1e-6)
    assert figures["vn_c2_nv"] == pytest.approx(code_noise(2), rel=1e-5)
    assert figures["vn_c4_nv"] == pytest.approx(code_noise(4), rel=1e-5)


def test_missing_code_fails(measure, tmp_path):
    (tmp_path / "noise_c5.raw").unlink()
    rawfile(tmp_path / "noise_10mhz.raw", noise())
    measure("noiseshare.py").failed("noise_c5.raw: missing")


def test_code_at_another_frequency_fails(measure, tmp_path):
    rawfile(tmp_path / "noise_c2.raw", {"inoise_spectrum": 9e-9, "onoise_spectrum": 7e-8},
            unit="voltage-density", frequency=1e6)
    rawfile(tmp_path / "noise_10mhz.raw", noise())
    measure("noiseshare.py").failed("expected 1e+07 Hz")


def test_code_without_input_noise_fails(measure, tmp_path):
    rawfile(tmp_path / "noise_c0.raw", {"onoise_spectrum": 7e-8}, unit="voltage-density")
    rawfile(tmp_path / "noise_10mhz.raw", noise())
    measure("noiseshare.py").failed("no vector inoise_spectrum")


@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_code_with_no_noise_fails(measure, tmp_path, value):
    rawfile(tmp_path / "noise_c6.raw", {"inoise_spectrum": value, "onoise_spectrum": 7e-8},
            unit="voltage-density")
    rawfile(tmp_path / "noise_10mhz.raw", noise())
    measure("noiseshare.py").failed("not positive")


def test_code_in_another_unit_fails(measure, tmp_path):
    rawfile(tmp_path / "noise_c1.raw", {"inoise_spectrum": 1e-12, "onoise_spectrum": 7e-8},
            unit="current-density")
    rawfile(tmp_path / "noise_10mhz.raw", noise())
    measure("noiseshare.py").failed("expected a voltage density")


def test_truncated_code_fails(measure, tmp_path):
    path = tmp_path / "noise_c7.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    rawfile(tmp_path / "noise_10mhz.raw", noise())
    measure("noiseshare.py").failed("truncated")


def test_fewer_codes(measure, tmp_path):
    for code in range(3, CODES):
        (tmp_path / f"noise_c{code}.raw").unlink()
    rawfile(tmp_path / "noise_10mhz.raw", noise())
    figures = measure("noiseshare.py", "--codes", 3).passed()
    assert sorted(name for name in figures if name.startswith("vn_")) == ["vn_c0_nv", "vn_c1_nv", "vn_c2_nv"]


NOISE_DECK = """\
one resistor a code from the source
.param rval=1k
vdiff sip 0 dc 0 ac 1
rs sip outp {rval}
rl outp 0 1e9
.option num_threads=1
.control
set num_threads=1
foreach k 0 1 2 3
  destroy all
  let resistance = 1e3*($k + 1)
  alterparam rval = $&resistance
  reset
  noise v(outp) vdiff lin 1 10e6 10e6
  set datafile = "noise_c{$k}.raw"
  set filetype=ascii
  write $datafile inoise_spectrum onoise_spectrum
end
.endc
.end
"""

BOLTZMANN = 1.38064852e-23
KELVIN = 300.15


def test_ngspice_codes(ngspice, measure, tmp_path):
    for path in tmp_path.glob("noise_c*.raw"):
        path.unlink()
    folder = ngspice(NOISE_DECK)
    rawfile(folder / "noise_10mhz.raw", noise())
    figures = measure("noiseshare.py", "--codes", 4, folder=folder).passed()

    # Code k is a resistor of k + 1 kOhm into 1 GOhm
    for code in range(4):
        resistance = (code + 1) * 1e3
        density = math.sqrt(4 * BOLTZMANN * KELVIN * resistance * (1 + resistance / 1e9))
        assert figures[f"vn_c{code}_nv"] == pytest.approx(density * 1e9, rel=1e-4)
