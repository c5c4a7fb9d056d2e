#!/usr/bin/env python3
"""rufvga records on the Verilog-A model"""

import argparse
import csv
import math
import re
import shutil
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import hd3  # noqa: E402
from measure.ngspice import NgspiceError, run_ngspice, write_deck  # noqa: E402
from measure.windows import settled_mean, window_mean  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

HD3_DECK = ROOT / "sweeps" / "model_hd3.sp"
CAL_DECK = ROOT / "sweeps" / "model_cal.sp"
OSDI = ROOT / "build" / "model" / "rufvga.osdi"
LOGIC = ROOT / "build" / "rtl" / "rufvga_cal.vvp"
LIMITS = ROOT / "signoff" / "rufvga.limits.toml"

# HD3 sweeps and the specification's point
AMPLITUDES_VPPD = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6)
FREQUENCIES = (1e6, 5e6, 10e6, 20e6, 50e6, 100e6)
SPEC_VPPD = 0.3
SPEC_FREQUENCY = 20e6
HD3_LIMIT_DBC = -35.0
HD3_PERIODS = 8
HD3_ANALYSED = 4
STEPS_PER_PERIOD = 500

# Calibration sweep, read in the windows of the cal bench
OFFSET_COUNT = 200
OFFSET_SPAN = 1.2
OFFSET_LIMIT_MV = 1.5
CODES = 8
RAW_WINDOW = (1.2e-6, 1.4e-6)
SLOT_START = 1.75e-6
SLOT = 50e-9
TRIM_READ = 1.7e-6
TRIM_BITS = 6
TRIM_REACH = 2 ** (TRIM_BITS - 1)

WORKERS = 2
RUN_GUARD = 300
PRINT_LOCK = threading.Lock()


class RecordError(Exception):
    pass


class Card:
    def __init__(self, path, name, parameters, title):
        self.path = Path(path)
        self.name = name
        self.parameters = parameters
        self.title = title

    def __getitem__(self, key):
        if key not in self.parameters:
            raise RecordError(f"{self.path}: the card sets no {key}")
        return self.parameters[key]


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


def corner_vdd(corner, limits=LIMITS):
    """Supply of a corner, from the locked limits."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return float(entry["vdd"])
    known = ", ".join(entry.get("name", "?") for entry in corners) or "none"
    raise RecordError(f"{limits}: no corner {corner} (corners: {known})")


def read_card(path):
    """A model card: one .model line of the rufvga module and its + lines of name=value."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None

    name = None
    title = ""
    parameters = {}
    for line_number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("*"):
            title = title or text.lstrip("* ")
            continue

        # Take the model line, then its continuation lines
        fields = text.split()
        if fields[0].lower() == ".model":
            if name is not None:
                raise RecordError(f"{path}:{line_number}: a second .model line")
            if len(fields) < 3 or fields[2].lower() != "rufvga":
                raise RecordError(f"{path}:{line_number}: not a .model of the rufvga module: {line!r}")
            name = fields[1]
            assignments = fields[3:]
        elif fields[0].startswith("+") and name is not None:
            assignments = (" ".join(fields)[1:]).split()
        else:
            raise RecordError(f"{path}:{line_number}: not a card line: {line!r}")

        for assignment in assignments:
            key, sign, value = assignment.partition("=")
            try:
                parsed = float(value)
            except ValueError:
                parsed = math.nan
            if not sign or not key or not math.isfinite(parsed):
                raise RecordError(f"{path}:{line_number}: not name=number: {assignment!r}")
            parameters[key.lower()] = parsed

    if name is None:
        raise RecordError(f"{path}: no .model line")
    return Card(path, name, parameters, title)


def card_text(card, **overrides):
    """The card again, with some parameters replaced."""
    parameters = dict(card.parameters, **overrides)
    lines = [f"* {card.title or card.name}, written by model_records.py", f".model {card.name} rufvga"]
    items = [f"{key}={value:.10g}" for key, value in parameters.items()]
    for start in range(0, len(items), 4):
        lines.append("+ " + " ".join(items[start:start + 4]))
    return "\n".join(lines) + "\n"


def simulate(template, values, folder, output, files=None):
    """Run one deck with ngspice in a clean folder and return the path of its data file."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)

    # Stop a hung run and count it as a failure, because a model run takes a second or two
    run_ngspice(write_deck(folder / "deck.sp", template, values), "run.log", RUN_GUARD)
    path = folder / output
    if not path.is_file():
        raise RecordError(f"{folder}: ngspice wrote no {output}")
    return path


class Setup:
    """The card, supply and compiled model that every run of a record shares."""

    def __init__(self, card, vdd, osdi):
        self.card = card
        self.vdd = vdd
        self.osdi = Path(osdi).resolve()

    def values(self):
        return {"ROOT": ROOT, "OSDI": self.osdi, "CARD": self.card.path.resolve(), "MODEL": self.card.name,
                "VDD": f"{self.vdd:g}"}


# HD3


def pole_pair(card, frequency):
    """Response of the model's output pole pair at code 7."""
    ratio = frequency / card["f0_c7"]
    return 1 / (1 - ratio ** 2 + 1j * ratio / card["q_c7"])


def compress(card, values):
    """Output nonlinearity of the model at code 7, on the linear output gain*vin."""
    top = card["gain_c7"]
    cubic = card["a3"]
    if cubic < 0:
        limit = math.sqrt(top ** 3 / (-3 * cubic))
        return limit * np.tanh(values / limit)
    return values + cubic / top ** 3 * values ** 3


def card_hd3(card, vout_peak, frequency):
    """HD3 in dBc that the card's equations give, with the input set from the small-signal gain."""
    near = abs(pole_pair(card, frequency))
    far = abs(pole_pair(card, 3 * frequency))
    phase = 2 * np.pi * np.arange(4096) / 4096
    shaped = compress(card, vout_peak / near * np.sin(phase))
    first = 2 * abs(np.mean(shaped * np.exp(-1j * phase)))
    third = 2 * abs(np.mean(shaped * np.exp(-3j * phase)))
    if third == 0:
        return -math.inf
    return 20 * math.log10(third * far / (first * near))


def hd3_point(setup, folder, vppd, frequency):
    period = 1 / frequency
    stop = HD3_PERIODS * period
    values = setup.values()
    values.update(FREQUENCY=f"{frequency:.6g}", VOUT_PEAK=f"{vppd / 2:.6g}",
                  STEP=f"{period / STEPS_PER_PERIOD:.6g}", STOP=f"{stop:.6g}")
    record = {"vppd_set": vppd, "frequency_hz": frequency,
              "hd3_card_dbc": card_hd3(setup.card, vppd / 2, frequency)}
    try:
        path = simulate(HD3_DECK, values, folder, "hd3.dat")
        figures = dict(hd3.measure(argparse.Namespace(file=str(path), f0=frequency,
                                                      periods=HD3_ANALYSED, tstop=stop)))
        record.update(out_vppd=figures["out_vppd"], hd3_dbc=figures["hd3_dbc"], status="ok")
    except (RecordError, NgspiceError, MeasureError) as error:
        record.update(out_vppd=math.nan, hd3_dbc=math.nan, status=f"failed: {error}")
    return record


# Calibration


def trim_reach(card):
    """Largest output offset that the search can bring within half a step, in V."""
    return TRIM_REACH * card["trim_step"]


def offset_grid(reach, count=OFFSET_COUNT, span=OFFSET_SPAN):
    """Output offsets evenly spread over span times the trim reach, either side of zero."""
    if count < 2 or not reach > 0:
        raise RecordError("the offset grid needs two points and a positive reach")
    return np.linspace(-span * reach, span * reach, count)


def read_cal(path, trim_lines=True):
    """Offsets of a cal run, input-referred in mV, signed, as the cal bench's windows read them.

    Each code's output is divided by its nominal gain N = k + 1, and the raw output by the
    number of codes, as measure/windows.py does.
    """
    wave = read(path, "time")
    vout = wave.vector("vout")
    raw = window_mean(wave, vout, *RAW_WINDOW, "raw")
    record = {"raw_out_mv": raw * 1e3, "raw_mv": raw / CODES * 1e3}
    for code in range(CODES):
        start = SLOT_START + code * SLOT
        average = settled_mean(wave, vout, start, SLOT, f"code {code}")
        record[f"residual_c{code}_mv"] = average / (code + 1) * 1e3
    if not trim_lines:
        return record

    # Read the trim word, half and cal_done at the same time as the cal bench
    done = wave.vector("cal_done")
    level = np.max(done) / 2
    if not level > 0 or done[-1] < level:
        raise MeasureError(f"{path}: cal_done never rises")
    rise = np.nonzero(done >= level)[0][0]
    record["cal_done_ns"] = float(np.interp(level, done[rise - 1:rise + 1], wave.scale[rise - 1:rise + 1])
                                  if rise > 0 else wave.scale[0]) * 1e9
    code = 0
    for bit in range(TRIM_BITS - 1, -1, -1):
        code = code * 2 + int(np.interp(TRIM_READ, wave.scale, wave.vector(f"trim{bit}")) > level)
    record["trim_code"] = code
    record["half"] = int(np.interp(TRIM_READ, wave.scale, wave.vector("half")) > level)
    return record


def cal_point(setup, folder, vos_out):
    record = {"vos_out_mv": vos_out * 1e3}
    try:
        values = dict(setup.values(), CARD="card.mod")
        path = simulate(CAL_DECK, values, folder, "cal.dat", {"card.mod": card_text(setup.card, vos_out=vos_out)})
        record.update(read_cal(path))
        record["status"] = "ok"
    except (RecordError, NgspiceError, MeasureError) as error:
        record["status"] = f"failed: {error}"
    return record


def judge(record, reach_mv):
    """Mark a calibration record as inside or outside the trim reach, and as a miss of 1.5 mV."""
    record["inside_reach"] = "yes" if abs(record["vos_out_mv"]) <= reach_mv else "no"
    residual = record.get("residual_c7_mv", math.nan)
    failed = record["status"] != "ok" or not math.isfinite(residual)
    record["miss"] = "yes" if failed or abs(residual) > OFFSET_LIMIT_MV else "no"
    return record


# Transistor cal runs


def circuit_runs(folder):
    """Each run of the transistor cal bench under a signoff sim folder, with its figures."""
    folder = Path(folder)
    runs = sorted((path for path in folder.glob("spec/cal/*") if path.is_dir()),
                  key=lambda path: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)])
    if not runs:
        raise RecordError(f"{folder}: no runs of the cal bench (spec/cal/*)")
    records = []
    for run in runs:
        record = {"run": run.name}
        try:
            log = (run / "run.log").read_text() if (run / "run.log").is_file() else ""
            found = re.findall(r"^trim_code = (\d+)\s*$", log, re.MULTILINE)
            if len(found) != 1:
                raise RecordError(f"{run}: run.log prints trim_code {len(found)} times, expected once")
            record.update(read_cal(run / "cal.dat", trim_lines=False))
            record["trim_code"] = int(found[0])
            record["status"] = "ok"
        except (RecordError, MeasureError, OSError) as error:
            record["status"] = f"failed: {error}"
        records.append(record)
    return records


def compare(setup, runs, circuit_folders, corner):
    """Rows of model against transistors: the card as fitted against the nominal run, then the
    model at the raw output offset of every transistor run."""
    circuits = []
    for folder in circuit_folders:
        try:
            circuits += circuit_runs(folder)
        except RecordError as error:
            circuits.append({"run": Path(folder).name, "status": f"failed: {error}"})
    nominal = next((circuit for circuit in circuits if circuit["run"] == corner), None)

    # Simulate the model for each row
    card = setup.card
    jobs = [("cal with the card's vos_out", cal_point, (setup, runs / "compare_card", card["vos_out"]))]
    pairs = [(f"card's vos_out ({card['vos_out'] * 1e3:g} mV) against the nominal run",
              nominal or {"run": corner, "status": f"failed: no nominal run {corner} in {' '.join(circuit_folders)}"})]
    for circuit in circuits:
        offset = circuit.get("raw_out_mv", math.nan) * 1e-3
        if math.isfinite(offset):
            jobs.append((f"cal at the raw offset of {circuit['run']}", cal_point,
                         (setup, runs / f"compare_{circuit['run']}", offset)))
        pairs.append((f"raw offset of {circuit['run']}", circuit))
    models = iter(run_all(jobs))

    # Pair each model run with its transistor run
    records = []
    for index, (label, circuit) in enumerate(pairs):
        record = {"label": label, "raw_out_mv": circuit.get("raw_out_mv", math.nan),
                  "circuit_trim": circuit.get("trim_code", ""), "circuit_c7": circuit.get("residual_c7_mv", math.nan),
                  "circuit_c0": circuit.get("residual_c0_mv", math.nan), "status": circuit["status"]}
        if index == 0 or math.isfinite(record["raw_out_mv"]):
            model = next(models)
            record.update(model_trim=model.get("trim_code", ""), model_c7=model.get("residual_c7_mv", math.nan),
                          model_c0=model.get("residual_c0_mv", math.nan))
            if model["status"] != "ok":
                record["status"] = f"model {model['status']}"
        records.append(record)
    return records


# Results


def write_csv(path, records, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for record in records:
            writer.writerow({key: number(record.get(key, "")) for key in columns})
    say(f"wrote {path}")


def number(value, digits=5):
    if isinstance(value, float):
        return "" if math.isnan(value) else f"{value:.{digits}g}"
    return value


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(number(cell, 4)) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def worst(records, key):
    return max((abs(record[key]) for record in records if record["status"] == "ok"), default=math.nan)


def summarize(card, corner, hd3_records, cal_records, compare_records, reach_mv, seconds):
    """The summary as Markdown."""
    top = card["gain_c7"]
    lines = [f"# Model records at {corner}", "",
             f"Verilog-A model with the card {card.path.name} ({card.title or 'no title line'}).", ""]

    # Judge the specification's point and the calibration
    spec = [record for record in hd3_records
            if record["vppd_set"] == SPEC_VPPD and record["frequency_hz"] == SPEC_FREQUENCY]
    spec_hd3 = spec[0]["hd3_dbc"] if spec else math.nan
    hd3_status = ("not simulated" if not math.isfinite(spec_hd3)
                  else "met" if spec_hd3 <= HD3_LIMIT_DBC else "missed")
    groups = {side: [record for record in cal_records if record["inside_reach"] == side] for side in ("yes", "no")}
    misses = [record for record in cal_records if record["miss"] == "yes"]
    failed = [record for record in cal_records if record["status"] != "ok"]
    inside_worst = worst(groups["yes"], "residual_c7_mv")
    inside_failed = [record for record in groups["yes"] if record["status"] != "ok"]
    if inside_worst > OFFSET_LIMIT_MV:
        inside_status = "missed"
    elif inside_failed or not math.isfinite(inside_worst):
        inside_status = f"not known, {len(inside_failed)} runs failed"
    else:
        inside_status = "met"
    lines += [table(["Record", "Limit", "Model", "Status"], [
        ["HD3 at 300 mVppd out, 20 MHz, code 7 (dBc)", HD3_LIMIT_DBC, spec_hd3, hd3_status],
        ["Worst offset at code 7 after calibration, inside the trim reach (mV)", OFFSET_LIMIT_MV, inside_worst,
         inside_status],
        [f"Offsets above {OFFSET_LIMIT_MV} mV at code 7 or not simulated, of {len(cal_records)}", "printed",
         len(misses), f"{len([record for record in misses if record['inside_reach'] == 'yes'])} inside the "
                      f"trim reach, {len(failed)} runs failed"],
    ]), ""]

    # Tabulate the HD3 sweeps
    for title, key, unit, scale in (("HD3 against output amplitude at 20 MHz", "vppd_set", "mVppd", 1e3),
                                    ("HD3 against frequency at 300 mVppd", "frequency_hz", "MHz", 1e-6)):
        rows = [[record[key] * scale, record["out_vppd"] * 1e3, record["hd3_dbc"], record["hd3_card_dbc"],
                 record["status"]]
                for record in hd3_records if record.get("sweep") == key]
        lines += [f"## {title}", "",
                  table([unit, "Out (mVppd)", "HD3 (dBc)", "From the card's equations (dBc)", "Run"], rows), ""]

    # Tabulate the calibration sweep
    done = [record for record in cal_records if record["status"] == "ok"]
    codes = [record["trim_code"] for record in done]
    halves = sorted({record["half"] for record in done})
    lines += ["## Calibration over the offsets", "",
              f"{len(cal_records)} output offsets (vos_out) from {cal_records[0]['vos_out_mv']:.1f} to "
              f"{cal_records[-1]['vos_out_mv']:.1f} mV, {OFFSET_SPAN} times the trim reach of {reach_mv:.1f} mV "
              f"({reach_mv / top:.2f} mV at the input of code 7). {len(done)} runs ended and were read, with trim "
              f"codes {min(codes, default='-')} to {max(codes, default='-')} and half "
              f"{' and '.join(str(half) for half in halves) or '-'} after calibration.", ""]
    rows = [[label, len(group), len([record for record in group if record["status"] != "ok"]),
             worst(group, "residual_c7_mv"), worst(group, "residual_c0_mv"),
             len([record for record in group if record["miss"] == "yes" and record["status"] == "ok"])]
            for label, group in (("inside the trim reach", groups["yes"]), ("outside it", groups["no"]))]
    lines += [table(["vos_out", "Runs", "Failed", "Worst code 7 (mV)", "Worst code 0 (mV)",
                     f"Above {OFFSET_LIMIT_MV} mV at code 7"], rows), ""]
    above = [record for record in misses if record["status"] == "ok"]
    if above:
        lines += [f"Above {OFFSET_LIMIT_MV} mV at code 7 (vos_out, then the offset after calibration): " + ", ".join(
            f"{record['vos_out_mv']:.1f} mV ({number(record['residual_c7_mv'], 3)} mV)" for record in above) + ".", ""]
    if failed:
        lines += ["Runs that failed (vos_out): " + ", ".join(
            f"{record['vos_out_mv']:.1f} mV ({record['status']})" for record in failed) + ".", ""]

    # Set the model against the transistors
    lines += ["## Model against the transistor cal bench", "",
              table(["Run", "Raw out, transistors (mV)", "Trim code, transistors", "Trim code, model",
                     "Code 7, transistors (mV)", "Code 7, model (mV)", "Code 0, transistors (mV)",
                     "Code 0, model (mV)"],
                    [[record["label"], record.get("raw_out_mv", math.nan), record.get("circuit_trim", ""),
                      record.get("model_trim", ""), record.get("circuit_c7", math.nan),
                      record.get("model_c7", math.nan), record.get("circuit_c0", math.nan),
                      record.get("model_c0", math.nan)] for record in compare_records]), ""]
    broken = [record for record in compare_records if record["status"] != "ok"]
    lines += [f"- {record['label']}: {record['status']}" for record in broken] + ([""] if broken else [])

    lines.append(f"Run time {seconds:.0f} s on {WORKERS} ngspice processes of one thread.")
    return "\n".join(lines) + "\n"


def plot_hd3(hd3_records, card, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    sweeps = ((left, "vppd_set", 1e3, "output set from the small-signal gain (mVppd)", False),
              (right, "frequency_hz", 1e-6, "frequency (MHz)", True))
    for axis, key, scale, label, log in sweeps:
        # Draw one sweep with the specification's point
        points = [record for record in hd3_records if record.get("sweep") == key and record["status"] == "ok"]
        x = [record[key] * scale for record in points]
        axis.plot(x, [record["hd3_dbc"] for record in points], "o-", markersize=3, label="model, transient")
        axis.axhline(HD3_LIMIT_DBC, color="tab:red", linewidth=0.8, label="limit -35 dBc")
        spec_x = SPEC_VPPD * 1e3 if key == "vppd_set" else SPEC_FREQUENCY * 1e-6
        spec = [record for record in points if record[key] * scale == spec_x]
        if spec:
            axis.plot([spec_x], [spec[0]["hd3_dbc"]], "s", color="tab:red", markersize=6, fillstyle="none",
                      label="300 mVppd, 20 MHz")
        if log:
            axis.set_xscale("log")
        axis.set_xlabel(label)
        axis.set_ylabel("HD3 (dBc)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7, loc="lower right" if key == "vppd_set" else "upper right")
    left.set_title("at 20 MHz, code 7", fontsize=9)
    right.set_title("at 300 mVppd, code 7", fontsize=9)
    figure.suptitle(f"rufvga Verilog-A model, card {card.path.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    say(f"wrote {path}")


def plot_cal(cal_records, card, reach_mv, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    top = card["gain_c7"]
    points = [record for record in cal_records if record["status"] == "ok"]
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)

    # Draw the residuals, misses apart
    for miss, style, label in (("no", "o", "within 1.5 mV"), ("yes", "x", "above 1.5 mV")):
        chosen = [record for record in points if record["miss"] == miss]
        axis.plot([record["raw_mv"] for record in chosen], [record["residual_c7_mv"] for record in chosen],
                  style, markersize=3, label=label, color="tab:blue" if miss == "no" else "tab:red")
    failed = len(cal_records) - len(points)
    if failed:
        axis.plot([], [], " ", label=f"{failed} runs failed, not drawn")
    for sign in (-1, 1):
        axis.axhline(sign * OFFSET_LIMIT_MV, color="tab:red", linewidth=0.8)
        axis.axvline(sign * reach_mv / CODES, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("offset before calibration, output / 8 (mV)")
    axis.set_ylabel("offset at code 7 after calibration (mV)")
    axis.set_title(f"rufvga Verilog-A model, card {card.path.name}, gain {top:.3g} at code 7\n"
                   "dashed: trim reach, red: limit 1.5 mV", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    say(f"wrote {path}")


# Runs


def run_all(jobs):
    """Run (label, function, arguments) jobs on two workers, in order of the results."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for _, function, arguments in jobs]
        results = []
        for (label, _, _), future in zip(jobs, futures):
            result = future.result()
            say(f"{label}: {result['status']}")
            results.append(result)
    return results


def main():
    parser = argparse.ArgumentParser(description="HD3 and calibration records on the Verilog-A model.")
    parser.add_argument("--card", required=True, help="model card (.model NAME rufvga and + lines)")
    parser.add_argument("--corner", default="tt", help="corner of the card, for its supply (default tt)")
    parser.add_argument("--circuit-run", required=True, nargs="+",
                        help="signoff sim folders of the transistor cal bench at the same corner")
    parser.add_argument("--out", default="build/model_records", help="folder of the results")
    parser.add_argument("--plots", default="doc", help="folder of the two PNG plots (default doc)")
    parser.add_argument("--osdi", default=str(OSDI), help="compiled model (default build/model/rufvga.osdi)")
    arguments = parser.parse_args()
    started = time.monotonic()

    # Check the inputs
    out = Path(arguments.out)
    runs = out / "runs"
    for needed, maker in ((Path(arguments.osdi), "make model"), (LOGIC, "make rtl")):
        if not needed.is_file():
            sys.exit(f"model_records: {needed} is missing; run {maker}")
    try:
        card = read_card(arguments.card)
        vdd = corner_vdd(arguments.corner)
        reach = trim_reach(card)
        for key in ("gain_c7", "f0_c7", "q_c7", "a3", "vos_out"):
            card[key]
    except RecordError as error:
        sys.exit(f"model_records: {error}")
    setup = Setup(card, vdd, arguments.osdi)
    out.mkdir(parents=True, exist_ok=True)
    say(f"model records at {arguments.corner} ({vdd:g} V) with {card.path} ({card.name})")

    # Sweep HD3 in amplitude and frequency
    say("HD3 sweeps")
    jobs = []
    for vppd in AMPLITUDES_VPPD:
        jobs.append((f"hd3 {vppd * 1e3:.0f} mVppd at 20 MHz", hd3_point,
                     (setup, runs / f"hd3_{vppd * 1e3:03.0f}mvppd", vppd, SPEC_FREQUENCY)))
    for frequency in FREQUENCIES:
        jobs.append((f"hd3 300 mVppd at {frequency * 1e-6:g} MHz", hd3_point,
                     (setup, runs / f"hd3_{frequency * 1e-6:03.0f}mhz", SPEC_VPPD, frequency)))
    hd3_records = run_all(jobs)
    for record in hd3_records[:len(AMPLITUDES_VPPD)]:
        record["sweep"] = "vppd_set"
    for record in hd3_records[len(AMPLITUDES_VPPD):]:
        record["sweep"] = "frequency_hz"
    columns = ["sweep", "vppd_set", "frequency_hz", "out_vppd", "hd3_dbc", "hd3_card_dbc", "status"]
    write_csv(out / "hd3.csv", hd3_records, columns)
    hd3_seconds = time.monotonic() - started

    # Calibrate over the offset grid
    say(f"calibration over {OFFSET_COUNT} offsets")
    jobs = [(f"cal {index:03d} vos_out {offset * 1e3:+.2f} mV", cal_point,
             (setup, runs / f"cal_{index:03d}", offset))
            for index, offset in enumerate(offset_grid(reach))]
    cal_records = [judge(record, reach * 1e3) for record in run_all(jobs)]
    for index, record in enumerate(cal_records):
        record["index"] = index
        record["vos_in_mv"] = record["vos_out_mv"] / card["gain_c7"]
    columns = (["index", "vos_out_mv", "vos_in_mv", "inside_reach", "raw_mv", "trim_code", "half",
                "cal_done_ns"] + [f"residual_c{code}_mv" for code in range(CODES)] + ["miss", "status"])
    write_csv(out / "cal_sweep.csv", cal_records, columns)
    cal_seconds = time.monotonic() - started - hd3_seconds

    # Calibrate the card as it is and at each transistor run's raw offset
    say(f"model against the transistor cal bench in {' '.join(arguments.circuit_run)}")
    compare_records = compare(setup, runs, arguments.circuit_run, arguments.corner)
    columns = ["label", "raw_out_mv", "circuit_trim", "model_trim", "circuit_c7", "model_c7", "circuit_c0",
               "model_c0", "status"]
    write_csv(out / "cal_compare.csv", compare_records, columns)

    # Draw, summarize and report
    plots = Path(arguments.plots)
    plot_hd3(hd3_records, card, plots / "hd3_model.png")
    plot_cal(cal_records, card, reach * 1e3, plots / "cal_model.png")
    seconds = time.monotonic() - started
    summary = summarize(card, arguments.corner, hd3_records, cal_records, compare_records, reach * 1e3, seconds)
    summary += (f"HD3 sweeps {hd3_seconds:.0f} s, calibration sweep {cal_seconds:.0f} s.\n")
    (out / "summary.md").write_text(summary)
    say(f"wrote {out / 'summary.md'}\n")
    print(summary)

    failures = ([record for record in hd3_records + cal_records if record["status"] != "ok"]
                + [record for record in compare_records if record["status"] != "ok"])
    if failures:
        sys.exit(f"model_records: {len(failures)} runs failed or could not be read; see the status column")


if __name__ == "__main__":
    main()
