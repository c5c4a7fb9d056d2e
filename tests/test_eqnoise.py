"""Equaliser input-referred noise and its largest contributors."""

import pytest

from tests.test_noiseshare import rawfile

CODES = 4
PAIR = "onoise.m.xeq.xcore.{unit}.xgm.xm{side}.msky130_fd_pr__nfet_01v8"
LOAD = "onoise.m.xeq.xcore.xcmo.xlf{side}.msky130_fd_pr__pfet_01v8"
GATE = "onoise_r.xeq.xcore.xld1.xrg{side}.x0.rbody"


def code_noise(code):
    """Input-referred noise in nV/rtHz of boost code k, rising with the boost."""
    return 28.0 + 2.0 * code


def contributions(pair=2e-17, load=3e-17, gate=1e-17):
    """Device totals with their sources, the sources adding up to each total."""
    values = {}
    for unit in ("xff1", "xff2", "xgm2a"):
        for side in (1, 2):
            name = PAIR.format(unit=unit, side=side)
            values[name] = pair
            values[name + ".id"] = 0.9 * pair
            values[name + ".1overf"] = 0.1 * pair
    for side in ("p", "n"):
        values[LOAD.format(side=side)] = load
        values[LOAD.format(side=side) + ".id"] = load
        values[GATE.format(side=side)] = gate
        values[GATE.format(side=side) + "_thermal"] = gate
        values[GATE.format(side=side) + "_1overf"] = 0.0
    values["onoise_rip"] = 0.5e-17
    values["onoise_rip_thermal"] = 0.5e-17
    return values


def write_codes(folder, total_scale=1.0, per_device=(0, 3)):
    for code in range(CODES):
        density = code_noise(code) * 1e-9
        values = {"inoise_spectrum": density ** 2}
        if code in per_device:
            devices = contributions()
            values.update(devices)
            summed = sum(value for name, value in devices.items()
                         if not name.endswith((".id", ".1overf", "_thermal", "_1overf")))
            values["onoise_spectrum"] = total_scale * summed
        else:
            values["onoise_spectrum"] = 1e-15
        rawfile(folder / f"eq_noise_c{code}.raw", values)


def figures_and_table(result):
    """Figures and the other lines of a run that passed."""
    assert result.code == 0, result.stderr
    assert result.stderr == ""
    figures = {}
    table = []
    for line in result.stdout.splitlines():
        name, separator, number = line.partition(" = ")
        if separator:
            figures[name] = float(number)
        else:
            table.append(line)
    return figures, table


def test_every_code_known_noise(measure, tmp_path):
    write_codes(tmp_path)
    figures, _ = figures_and_table(measure("eqnoise.py"))
    assert sorted(figures) == [f"vn_c{code}_nv" for code in range(CODES)]
    for code in range(CODES):
        assert figures[f"vn_c{code}_nv"] == pytest.approx(code_noise(code), rel=1e-6)


def test_table_ranks_blocks_and_devices(measure, tmp_path):
    write_codes(tmp_path)
    _, table = figures_and_table(measure("eqnoise.py", "--top", 3))
    assert table[0].startswith("code 3:")
    assert all("=" not in line for line in table)

    # Total 6 pairs at 2, 2 loads at 3, 2 gate resistors at 1, rip at 0.5, in units of 1e-17
    total = 6 * 2 + 2 * 3 + 2 * 1 + 0.5
    rows = {line.split()[0]: float(line.split()[1]) for line in table[2:5]}
    assert rows["xeq.xcore.xcmo"] == pytest.approx(100 * 6 / total, abs=0.05)
    assert rows["xeq.xcore.xff1"] == pytest.approx(100 * 4 / total, abs=0.05)
    devices = table[6:9]
    assert devices[0].split()[0] in ("xeq.xcore.xcmo.xlfp", "xeq.xcore.xcmo.xlfn")
    assert float(devices[0].split()[1]) == pytest.approx(100 * 3 / total, abs=0.05)
    assert any(line.startswith("code 0:") for line in table)


def test_contributions_that_miss_the_total_fail(measure, tmp_path):
    write_codes(tmp_path, total_scale=1.2)
    measure("eqnoise.py").failed("add up to")


def test_code_without_contributions_fails(measure, tmp_path):
    write_codes(tmp_path, per_device=(0,))
    measure("eqnoise.py").failed("no device contributions")


def test_missing_code_fails(measure, tmp_path):
    write_codes(tmp_path)
    (tmp_path / "eq_noise_c2.raw").unlink()
    measure("eqnoise.py").failed("eq_noise_c2.raw: missing")


def test_shares_of_an_absent_code_fail(measure, tmp_path):
    write_codes(tmp_path)
    measure("eqnoise.py", "--codes", 3).failed("code 3 has no rawfile")


def test_negative_contribution_fails(measure, tmp_path):
    write_codes(tmp_path)
    path = tmp_path / "eq_noise_c0.raw"
    values = {"inoise_spectrum": 7.84e-16, **contributions(load=-3e-17)}
    values["onoise_spectrum"] = 1e-16
    rawfile(path, values)
    measure("eqnoise.py").failed("negative")
