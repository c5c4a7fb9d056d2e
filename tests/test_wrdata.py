"""Reader of ngspice wrdata files."""

import numpy as np
import pytest

from measure.wrdata import MeasureError, data_path, first_fall, read

RC_DECK = """\
rc low-pass for the wrdata reader
vinp inp 0 dc 0.9 sin(0.9 0.1 20meg) ac 0.5
vinn inn 0 dc 0.9 sin(0.9 -0.1 20meg) ac 0.5 180
r1 inp outp 1k
c1 outp 0 1p
r2 inn outn 1k
c2 outn 0 1p
.option num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 200n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata tran.dat vin vout
ac dec 10 1k 10g
let gain = v(outp)-v(outn)
wrdata ac.dat gain i(vinp)
.endc
.end
"""


@pytest.fixture
def rc_run(ngspice):
    return ngspice(RC_DECK)


def test_reads_ngspice_transient(rc_run):
    wave = read(rc_run / "tran.dat", "time")
    assert list(wave.vectors) == ["vin", "vout"]
    assert wave.scale[0] == 0
    assert wave.scale[-1] == pytest.approx(200e-9)
    assert np.all(np.diff(wave.scale) > 0)
    assert np.max(wave.vector("vin")) == pytest.approx(0.2, rel=1e-3)


def test_reads_ngspice_ac_as_complex(rc_run):
    wave = read(rc_run / "ac.dat", "frequency")
    assert list(wave.vectors) == ["gain", "i(vinp)"]
    corner = 1 / (2 * np.pi * 1e3 * 1e-12)
    expected = 1 / (1 + 1j * wave.scale / corner)
    assert np.allclose(wave.vector("gain", "complex"), expected, rtol=1e-6, atol=1e-9)
    assert wave.scale[-1] == pytest.approx(10e9)


def test_transient_is_not_complex(rc_run):
    with pytest.raises(MeasureError, match="real"):
        read(rc_run / "ac.dat", "frequency").vector("gain", "real")
    with pytest.raises(MeasureError, match="no vector"):
        read(rc_run / "tran.dat", "time").vector("vdiff")


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read(tmp_path / "none.dat", "time")


def test_empty_file(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read(tmp_path / "empty.dat", "time")


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text[:-20], "truncated"),
    (lambda text: text.rsplit(" ", 3)[0] + "\n", "fields"),
    (lambda text: text.replace("e-0", "x-0", 1), "not numeric"),
    (lambda text: text.replace(" 2.00000000e+00", " nan", 1), "nan"),
    (lambda text: text.replace(" 2.00000000e+00", "-inf", 1), "nan"),
    (lambda text: text.split("\n", 1)[1], "wr_vecnames"),
    (lambda text: text.replace("time", "frequency", 1), "scale"),
    (lambda text: text.replace("vout", "time", 1), "wr_singlescale"),
    (lambda text: text.replace("vout", "vin", 1), "twice"),
    (lambda text: text + "\n", "fields"),
    (lambda text: text.split("\n", 1)[0] + "\n", "fewer than two"),
])
def test_damaged_file_fails(tmp_path, wrdata, damage, reason):
    time = np.linspace(0, 1e-6, 11)
    path = wrdata(tmp_path / "wave.dat", "time", time, {"vin": 2.0 + time, "vout": 1e-3 * time})
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError, match=f"(?i){reason}"):
        read(path, "time")


def test_decreasing_scale_fails(tmp_path, wrdata):
    path = wrdata(tmp_path / "ac.dat", "frequency", [1e3, 1e4, 1e4], {"gain": np.ones(3, complex)})
    with pytest.raises(MeasureError, match="increasing"):
        read(path, "frequency")
    path = wrdata(tmp_path / "tran.dat", "time", [0, 2e-9, 1e-9], {"vout": np.zeros(3)})
    with pytest.raises(MeasureError, match="decreases"):
        read(path, "time")


def test_repeated_time_keeps_last(tmp_path, wrdata):
    path = wrdata(tmp_path / "tran.dat", "time", [0, 1e-9, 1e-9, 2e-9], {"vout": [0, 1, 2, 3]})
    wave = read(path, "time")
    assert list(wave.scale) == [0, 1e-9, 2e-9]
    assert list(wave.vector("vout")) == [0, 2, 3]


def test_data_path_follows_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert data_path(None, "hd3.dat") == tmp_path / "hd3.dat"
    assert data_path("other.dat", "hd3.dat") == tmp_path / "other.dat"
    assert data_path("/abs/x.dat", "hd3.dat").as_posix() == "/abs/x.dat"


def test_first_fall_interpolates_in_log_frequency():
    frequency = np.array([1e6, 1e7, 1e8])
    level = np.array([0.0, -2.0, -4.0])
    assert first_fall(frequency, level, 1e6, -3.0) == pytest.approx(10 ** 7.5)
    assert first_fall(frequency, level, 1e6, -5.0) is None
