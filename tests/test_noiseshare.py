"""Share of the pairs' flicker noise in the output noise."""

import pytest

PAIR = "onoise.m.xdut.xcore.xgm.xu{unit}.xgm.xm{side}.msky130_fd_pr__nfet_01v8"
LOAD = "onoise.m.xdut.xcore.xload.xgm.xm{side}.msky130_fd_pr__nfet_01v8"
CASCODE = "onoise.m.xdut.xcore.xgm.xu0.xgm.xc1.msky130_fd_pr__nfet_01v8"
NEXT = "onoise.m.xnext.xgm.xu0.xgm.xm1.msky130_fd_pr__nfet_01v8"


def rawfile(path, values, points=1, flags="real"):
    """Write a one-point ngspice ASCII rawfile of noise densities."""
    names = ["frequency", *values]
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    numbers = [1e7, *values.values()]
    lines.append(f" 0\t{numbers[0]:.15e}")
    lines += [f"\t{number:.15e}" for number in numbers[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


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


def test_extracted_without_pair_fails(measure, tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt rufvga_core outp outn vss\n"
        "X2 outn vbnc d1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.8\n.ends\n")
    rawfile(tmp_path / "noise_10mhz.raw", extracted_noise())
    measure("noiseshare.py").failed()
