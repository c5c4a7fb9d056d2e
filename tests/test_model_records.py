"""Model records: offset grid, card, cal reading, summary and the model in ngspice."""

import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
import model_records as records  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

CARD = """* test card, tt
.model rufvga_tt rufvga
+ gain_c0=0.96 gain_c7=7.7 f0_c7=484e6 q_c7=0.61
+ a3=-778 vos_out=2e-3 trim_step=5e-3 rout=3e3
"""


@pytest.fixture
def card(tmp_path):
    path = tmp_path / "rufvga_tt.mod"
    path.write_text(CARD)
    return records.read_card(path)


# Offset grid


def test_grid_spans_the_reach_and_beyond(card):
    reach = records.trim_reach(card)
    assert reach == pytest.approx(32 * 5e-3)
    grid = records.offset_grid(reach)
    assert len(grid) == 200
    assert grid[0] == pytest.approx(-1.2 * reach)
    assert grid[-1] == pytest.approx(1.2 * reach)
    assert np.all(np.diff(grid) > 0)
    assert np.allclose(grid, -grid[::-1])
    outside = np.count_nonzero(np.abs(grid) > reach)
    assert outside == 34


def test_grid_needs_a_reach():
    with pytest.raises(records.RecordError):
        records.offset_grid(0.0)
    with pytest.raises(records.RecordError):
        records.offset_grid(0.1, count=1)


# Card and deck


def test_card_is_read(card):
    assert card.name == "rufvga_tt"
    assert card.title == "test card, tt"
    assert card["gain_c7"] == 7.7
    assert card["trim_step"] == 5e-3
    with pytest.raises(records.RecordError, match="sets no f0_c3"):
        card["f0_c3"]


@pytest.mark.parametrize("text, reason", [
    ("* no model\n+ a3=1\n", "not a card line"),
    (".model rufvga_tt bsim4\n", "not a .model of the rufvga module"),
    (".model a rufvga\n.model b rufvga\n", "second .model"),
    (".model a rufvga\n+ a3=-7e2x\n", "not name=number"),
    (".model a rufvga\n+ a3\n", "not name=number"),
    ("* only a title\n", "no .model line"),
])
def test_bad_card_fails(tmp_path, text, reason):
    path = tmp_path / "bad.mod"
    path.write_text(text)
    with pytest.raises(records.RecordError, match=reason):
        records.read_card(path)


def test_missing_card_fails(tmp_path):
    with pytest.raises(records.RecordError, match="No such file"):
        records.read_card(tmp_path / "nokit.mod")


def test_card_is_written_with_a_new_offset(card, tmp_path):
    path = tmp_path / "again.mod"
    path.write_text(records.card_text(card, vos_out=-0.0125))
    again = records.read_card(path)
    assert again.name == card.name
    assert again["vos_out"] == -0.0125
    assert again["a3"] == card["a3"]
    assert len(again.parameters) == len(card.parameters)


def element_lines(path):
    """Stimulus lines of a deck by their first word, with continuation lines joined."""
    lines = {}
    for line in path.read_text().split("\n.control")[0].splitlines():
        words = line.split()
        if words and not line.startswith("*"):
            lines.setdefault(words[0].lower(), []).append(" ".join(words))
    return lines


def test_cal_deck_drives_the_model_as_the_cal_bench():
    bench = element_lines(ROOT / "benches" / "cal.sp")
    model = element_lines(ROOT / "sweeps" / "model_cal.sp")
    for name in ("vvdd", "vvcm", "vrst", "vclk", "rclk", "vgain2", "vgain1", "vgain0", "rip", "rin",
                 ".csparam"):
        assert model[name] == bench[name], name
    assert [line for line in model[".param"] if "clock_start" in line or "late" in line] == bench[".param"]
    assert [line for line in model[".model"] if line.startswith(".model cal ")] == bench[".model"]
    assert ".include $ROOT/benches/logic.inc" in model[".include"]


def test_cal_windows_are_those_of_the_cal_bench():
    with open(ROOT / "signoff" / "rufvga.toml", "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    post = benches["cal"]["post"]
    raw = re.search(r"--raw (\S+):(\S+)", post)
    assert (float(raw.group(1)), float(raw.group(2))) == records.RAW_WINDOW
    assert float(re.search(r"--start (\S+)", post).group(1)) == records.SLOT_START
    assert float(re.search(r"--slot (\S+)", post).group(1)) == records.SLOT
    deck = (ROOT / "benches" / "cal.sp").read_text()
    assert "let tread = 1.7u + late" in deck
    assert records.TRIM_READ == 1.7e-6


def test_corner_supply():
    assert records.corner_vdd("tt") == 1.8
    assert records.corner_vdd("ss_hot") == 1.7
    with pytest.raises(records.RecordError, match="no corner nokit"):
        records.corner_vdd("nokit")


# Third harmonic from the card's equations


def test_card_hd3_tanh_small_signal(card):
    limit_squared = card["gain_c7"] ** 3 / (3 * 778)
    peak = 0.02
    expected = 20 * math.log10(peak ** 2 / (12 * limit_squared))
    assert records.card_hd3(card, peak, 1e3) == pytest.approx(expected, abs=0.05)


def test_card_hd3_cubic_and_pole(card):
    card.parameters["a3"] = 500.0
    peak = 0.1
    first_in = peak
    cubic = 500.0 / 7.7 ** 3
    expected = 20 * math.log10(0.25 * cubic * first_in ** 3 / (first_in + 0.75 * cubic * first_in ** 3))
    assert records.card_hd3(card, peak, 1e3) == pytest.approx(expected, abs=0.01)

    # The pole pair takes the third harmonic down at 100 MHz
    slow = records.card_hd3(card, peak, 1e3)
    fast = records.card_hd3(card, peak, 100e6)
    assert fast < slow - 1


# Cal reading


def cal_wave(time, raw, levels, code, half=0, done_at=1.6e-6):
    vout = np.where((time > 1.1e-6) & (time < 1.5e-6), raw, 0.0)
    for index, level in enumerate(levels):
        vout = np.where(time > 1.75e-6 + index * 50e-9 + 1e-9, level, vout)
    vectors = {"vout": vout, "cal_done": np.where(time >= done_at, 1.8, 0.0), "half": np.full_like(time, 1.8 * half)}
    for bit in range(5, -1, -1):
        vectors[f"trim{bit}"] = np.full_like(time, 1.8 * ((code >> bit) & 1))
    return vectors


@pytest.fixture
def cal_file(tmp_path, wrdata):
    def make(name="cal.dat", code=44, half=0, drop=None, **options):
        time = np.union1d(np.linspace(0, 2.15e-6, 4301), [1.6e-6])
        levels = options.pop("levels", [0.001 * (index + 1) * (-1) ** index for index in range(8)])
        vectors = cal_wave(time, options.pop("raw", 0.04), levels, code, half, **options)
        if drop:
            del vectors[drop]
        return wrdata(tmp_path / name, "time", time, vectors)
    return make


def test_cal_reading_known_answer(cal_file):
    record = records.read_cal(cal_file())
    assert record["raw_out_mv"] == pytest.approx(40.0, rel=1e-6)
    assert record["raw_mv"] == pytest.approx(5.0, rel=1e-6)
    for code in range(8):
        assert record[f"residual_c{code}_mv"] == pytest.approx(1.0 * (-1) ** code, rel=1e-6)
    assert record["trim_code"] == 44
    assert record["half"] == 0
    assert record["cal_done_ns"] == pytest.approx(1600, abs=0.6)


def test_cal_reading_bit_order_and_half(cal_file):
    record = records.read_cal(cal_file(code=13, half=1))
    assert record["trim_code"] == 13
    assert record["half"] == 1


def test_cal_reading_without_cal_done_fails(cal_file):
    with pytest.raises(MeasureError, match="cal_done never rises"):
        records.read_cal(cal_file(done_at=3e-6))


def test_cal_reading_missing_vector_fails(cal_file):
    with pytest.raises(MeasureError, match="no vector trim3"):
        records.read_cal(cal_file(drop="trim3"))


def test_cal_reading_truncated_fails(cal_file):
    path = cal_file()
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(MeasureError):
        records.read_cal(path)


def test_cal_reading_short_run_fails(cal_file, tmp_path, wrdata):
    time = np.linspace(0, 1.9e-6, 2000)
    wrdata(tmp_path / "short.dat", "time", time, cal_wave(time, 0.04, [0.0] * 8, 44))
    with pytest.raises(MeasureError, match="before the end"):
        records.read_cal(tmp_path / "short.dat")


# Judging and summary


def cal_record(vos_out_mv, residual, status="ok", code=32):
    record = {"vos_out_mv": vos_out_mv, "status": status}
    if status == "ok":
        record.update({f"residual_c{index}_mv": residual * 8 / (index + 1) for index in range(8)},
                      raw_mv=vos_out_mv / 8, raw_out_mv=vos_out_mv, trim_code=code, half=0, cal_done_ns=1590.0)
    return record


def test_judge_marks_reach_and_misses():
    reach = 160.0
    assert records.judge(cal_record(-100, 0.3), reach)["inside_reach"] == "yes"
    assert records.judge(cal_record(-100, 0.3), reach)["miss"] == "no"
    assert records.judge(cal_record(-100, -0.3), reach)["miss"] == "no"
    assert records.judge(cal_record(170, -1.2), reach)["miss"] == "no"
    assert records.judge(cal_record(170, -1.2), reach)["inside_reach"] == "no"
    assert records.judge(cal_record(-190, -3.9), reach)["miss"] == "yes"
    assert records.judge(cal_record(10, 1.6), reach)["miss"] == "yes"
    assert records.judge(cal_record(10, math.nan, status="failed: ngspice"), reach)["miss"] == "yes"


def test_summary_counts_and_names_the_misses(card):
    reach = 160.0
    cal = [records.judge(record, reach) for record in (
        cal_record(-190, -3.9, code=0), cal_record(-100, 0.3, code=12), cal_record(50, -0.25, code=42),
        cal_record(120, 1.7, code=56), cal_record(170, 1.2, code=63),
        cal_record(175, math.nan, status="failed: ngspice stopped"))]
    hd3 = [{"sweep": "vppd_set", "vppd_set": 0.3, "frequency_hz": 20e6, "out_vppd": 0.299, "hd3_dbc": -39.8,
            "hd3_card_dbc": -39.8, "status": "ok"},
           {"sweep": "frequency_hz", "vppd_set": 0.3, "frequency_hz": 20e6, "out_vppd": 0.299, "hd3_dbc": -39.8,
            "hd3_card_dbc": -39.8, "status": "ok"}]
    compare = [{"label": "card", "raw_out_mv": 4.0, "circuit_trim": 33, "model_trim": 32, "circuit_c7": 0.1,
                "model_c7": 0.2, "circuit_c0": 0.8, "model_c0": 1.6, "status": "ok"}]
    text = records.summarize(card, "tt", hd3, cal, compare, reach, 12.0)

    assert "| HD3 at 300 mVppd out, 20 MHz, code 7 (dBc) | -35 | -39.8 | met |" in text
    assert "| Worst offset at code 7 after calibration, inside the trim reach (mV) | 1.5 | 1.7 | missed |" in text
    assert ("| Offsets above 1.5 mV at code 7 or not simulated, of 6 | printed | 3 | "
            "1 inside the trim reach, 1 runs failed |") in text
    assert "| inside the trim reach | 3 | 0 | 1.7 | 13.6 | 1 |" in text
    assert "| outside it | 3 | 1 | 3.9 | 31.2 | 1 |" in text
    above = text.split("Above 1.5 mV at code 7 (vos_out, then the offset after calibration): ")[1].split("\n")[0]
    assert above == "-190.0 mV (-3.9 mV), 120.0 mV (1.7 mV)."
    assert "Runs that failed (vos_out): 175.0 mV (failed: ngspice stopped)." in text
    assert "trim codes 0 to 63 and half 0 after calibration" in text
    assert "| card | 4 | 33 | 32 | 0.1 | 0.2 | 0.8 | 1.6 |" in text


def test_summary_inside_reach_failure_is_not_met(card):
    cal = [records.judge(cal_record(0, 0.1), 160.0), records.judge(cal_record(10, math.nan, "failed: x"), 160.0)]
    text = records.summarize(card, "tt", [], cal, [], 160.0, 1.0)
    assert "| 1.5 | 0.1 | not known, 1 runs failed |" in text
    assert "| HD3 at 300 mVppd out, 20 MHz, code 7 (dBc) | -35 |  | not simulated |" in text


def test_summary_hd3_missed(card):
    hd3 = [{"sweep": "vppd_set", "vppd_set": 0.3, "frequency_hz": 20e6, "out_vppd": 0.3, "hd3_dbc": -34.2,
            "hd3_card_dbc": -34.2, "status": "ok"}]
    cal = [records.judge(cal_record(0, 0.1), 160.0)]
    text = records.summarize(card, "tt", hd3, cal, [], 160.0, 1.0)
    assert "| -35 | -34.2 | missed |" in text
    assert "| 1.5 | 0.1 | met |" in text


# Transistor runs


def test_circuit_runs_are_read(tmp_path, cal_file):
    run = tmp_path / "spec" / "cal" / "tt"
    run.mkdir(parents=True)
    cal_file(name="spec/cal/tt/cal.dat")
    (run / "run.log").write_text("cal_done_ns = 1590.18\ntrim_code = 34\nvocm_v = 1.1\n")
    other = tmp_path / "spec" / "cal" / "tt_sample_1"
    other.mkdir()
    (other / "run.log").write_text("trim_code = 30\n")
    found = records.circuit_runs(tmp_path)
    assert [record["run"] for record in found] == ["tt", "tt_sample_1"]
    assert found[0]["status"] == "ok"
    assert found[0]["trim_code"] == 34
    assert found[0]["residual_c7_mv"] == pytest.approx(-1.0, rel=1e-6)
    assert found[1]["status"].startswith("failed")
    assert "cal.dat" in found[1]["status"]


def test_circuit_run_without_trim_code_fails(tmp_path, cal_file):
    (tmp_path / "spec" / "cal" / "tt").mkdir(parents=True)
    cal_file(name="spec/cal/tt/cal.dat")
    (tmp_path / "spec" / "cal" / "tt" / "run.log").write_text("cal_done_ns = 1590.18\n")
    assert "trim_code 0 times" in records.circuit_runs(tmp_path)[0]["status"]


def test_no_circuit_runs_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no runs of the cal bench"):
        records.circuit_runs(tmp_path)


# The model in ngspice


@pytest.fixture(scope="module")
def built():
    """make model and make rtl, which must work here: a missing openvaf or iverilog fails."""
    for target in ("model", "rtl"):
        completed = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert completed.returncode == 0, completed.stdout + completed.stderr
    assert records.OSDI.is_file()
    assert records.LOGIC.is_file()
    return records.OSDI


def test_model_compiles_and_runs(built, ngspice, tmp_path):
    (tmp_path / "card.mod").write_text(CARD)
    folder = ngspice(f"""* model operating point
.include card.mod
.param vdd=1.8 code=7 trimcode=40 halfon=0 cmpon=1
.include {ROOT}/benches/static.inc
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 10meg
rvcm vcmsrc vcm 1k
vvdd vdd 0 {{vdd}}
vvcm vcmsrc 0 1.1
vip inp vcmsrc dc 5m
vin inn vcmsrc dc -5m
ndut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga_tt
.control
pre_osdi {built}
set num_threads=1
op
let vout = v(outp) - v(outn)
let vmid = (v(outp) + v(outn))/2
print vout vmid v(cmp) > op.txt
.endc
.end
""")
    values = {}
    for line in (folder / "op.txt").read_text().splitlines():
        name, sign, number = line.partition("=")
        if sign:
            values[name.strip()] = float(number)

    # Gain 7.7 on 10 mV through the tanh limit, plus vos_out and 8.5 trim steps
    limit = math.sqrt(7.7 ** 3 / (3 * 778))
    expected = limit * math.tanh(0.077 / limit) + 2e-3 + 8.5 * 5e-3
    assert values["vout"] == pytest.approx(expected, rel=1e-6)
    assert values["vmid"] == pytest.approx(1.1, abs=1e-9)
    assert values["v(cmp)"] == pytest.approx(1.8, rel=1e-6)


def test_hd3_deck_on_the_model(built, card, tmp_path):
    setup = records.Setup(card, 1.8, built)
    record = records.hd3_point(setup, tmp_path / "hd3", 0.3, 20e6)
    assert record["status"] == "ok", record["status"]

    # The tanh limit takes the fundamental down by a quarter of (peak / limit) squared
    limit_squared = card["gain_c7"] ** 3 / (3 * 778)
    assert record["out_vppd"] == pytest.approx(0.3 * (1 - 0.15 ** 2 / (4 * limit_squared)), rel=2e-3)
    assert record["hd3_dbc"] == pytest.approx(record["hd3_card_dbc"], abs=0.2)


def test_cal_deck_on_the_model(built, card, tmp_path):
    setup = records.Setup(card, 1.8, built)
    record = records.cal_point(setup, tmp_path / "cal", 0.0312)
    assert record["status"] == "ok", record["status"]

    # 31.2 mV lies between 6 and 7 steps, so the search ends on 32 - 7 and leaves -1.3 mV with half off
    assert record["trim_code"] == 25
    assert record["half"] == 0
    assert record["raw_out_mv"] == pytest.approx(31.2, rel=1e-4)
    assert record["residual_c7_mv"] == pytest.approx(-1.3 / 8, rel=1e-3)
    assert record["residual_c0_mv"] == pytest.approx(-1.3, rel=1e-3)
