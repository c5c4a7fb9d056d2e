#!/usr/bin/env python3
"""Results table of the README and the datasheet, from the values of a signoff run."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "rufvga.toml"
README_START = "<!-- results table: written by doc/results_table.py -->"
README_END = "<!-- end of results table -->"

EXTRACTED = "extracted amplifier"
SOURCES = {
    "headroom": "amplifier schematic",
    "cmfb": "extracted core, block schematics",
    "model": "model against the extracted amplifier",
    "logic": "RTL",
    "flow": "routed logic",
}

# Benches that no corner bears on, and where their figures come from
UNCORNERED = {
    "logic": "Icarus",
    "flow": "slow and fast Liberty",
}

# Title and rows of each line of the table
LINES = [
    ("Gain error after calibration, worst code", ["function_tt", "function"]),
    ("Gain error after calibration at tt, worst code (project row)", ["gain_err_tt"]),
] + [
    (f"Gain at code {code}", [f"gain_c{code}_lo", f"gain_c{code}_hi"]) for code in range(8)
] + [
    ("Worst gain error over the codes, 20 seeds (project row)", ["gain_err_mismatch"]),
    ("Spread of that error, sigma of 20 seeds (project row)", ["gain_err_sigma"]),
    ("Worst gain error at ff, 1.7 V, 100 C, 20 seeds (project row)", ["gain_err_mismatch_crossing"]),
    ("-3 dB bandwidth, lowest code", ["bandwidth"]),
    ("-3 dB bandwidth, lowest code (stretch)", ["bandwidth_stretch"]),
    ("-3 dB bandwidth, lowest code, at ss, 1.9 V, -40 C (project row)", ["bandwidth_crossing"]),
    ("Highest over lowest bandwidth of the codes (project row)", ["bw_ratio"]),
    ("Gain peaking, worst code (project row)", ["peaking"]),
    ("HD3, 300 mVppd out, 20 MHz, code 7", ["hd3"]),
    ("Input noise at 10 MHz, code 7", ["noise"]),
] + [
    (f"Input noise at 10 MHz, code {code} (project row)", [f"noise_c{code}"]) for code in range(7)
] + [
    ("CMFB phase margin, both loops", ["cmfb_pm"]),
    ("CMFB phase margin at ff, 1.7 V, 100 C, 5 seeds (project row)", ["cmfb_pm_mismatch"]),
    ("Start-up to 25 mV of vcm, from the ramp start", ["startup"]),
    ("Output common mode", ["vocm"]),
    ("Peak current out of vcm, vcm 100 ns behind the inputs, vcm through 1 kOhm (project row)", ["well_peak"]),
    ("Output common mode after calibration, 20 seeds (project row)", ["vocm_cal"]),
    ("Power after calibration", ["power"]),
    ("Trim range at code 7, smaller sign", ["trim_range"]),
    ("Offset after calibration, code 7, 20 seeds", ["offset_cal"]),
    ("Offset before calibration, code 7, 20 seeds", ["offset_raw"]),
] + [
    (f"Offset after calibration, code {code}, 20 seeds", [f"offset_cal_c{code}"]) for code in range(7)
] + [
    ("Smallest Vds - Vdsat, code 0, 75 mV a side (project row)", ["headroom"]),
    ("Model against the transistors at 10 and 150 MHz, worst code", ["model_gain"]),
] + [
    (f"Model gain at code {code} (project row)", [f"model_gain_c{code}"]) for code in range(8)
] + [
    ("Logic bench failures", ["logic_bench"]),
    ("Unknown outputs after reset", ["logic_reset"]),
    ("Routing and DRC violations of the stock flow", ["flow_violations"]),
    ("Worst setup slack, slow and fast, 5 % derate", ["flow_setup"]),
    ("Worst hold slack, slow and fast, 5 % derate", ["flow_hold"]),
]


class TableError(Exception):
    pass


def load_rows():
    """Spec rows of the configuration and its included limits, by name."""
    config = tomllib.loads(CONFIG.read_text())
    rows = {}
    included = config.get("include")
    sources = [ROOT / included] if included else []
    for path in sources:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return rows


def goal_limits():
    """Upper bound of each goal of the configuration and its included limits, by figure."""
    config = tomllib.loads(CONFIG.read_text())
    included = config.get("include")
    goals = (tomllib.loads((ROOT / included).read_text()).get("goal", []) if included else []) + config.get("goal", [])
    return {goal["figure"]: goal["max"] for goal in goals if "max" in goal}


def load_values(path):
    values = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values[record["row"]].append((record["where"], float(record["value"]), record["unit"]))
            except ValueError:
                raise TableError(f"{path}: row {record['row']} at {record['where']} is not a number") from None
    return values


def pending_rows(path):
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        match = re.fullmatch(r"rufvga:spec:(\w+)", key)
        if match:
            names.add(match.group(1))
    return names


def number(value):
    return f"{value:.4g}"


def bound(value, unit):
    return f"{value:g} {unit}".strip()


def limit_text(rows, unit):
    parts = []
    for row in rows:
        low, high = row.get("min"), row.get("max")
        corners = row.get("corners")
        where = " at tt" if corners == ["tt"] and len(rows) > 1 else ""
        if low is not None and high is not None:
            parts.append(f"{low:g} to {bound(high, unit)}{where}")
        elif low is not None:
            parts.append(f"{bound(low, unit)} or more{where}")
        elif high is not None:
            parts.append(f"{bound(high, unit)} or less{where}")
    if len(parts) == 2 and "to" not in parts[0] and rows[0].get("min") is not None and rows[1].get("max") is not None:
        return f"{rows[0]['min']:g} to {bound(rows[1]['max'], unit)}"
    return ", ".join(parts) or "printed"


def worst_of(rows, points):
    """The point nearest to failing its limits, or the largest magnitude for a printed row."""
    low = max((row["min"] for row in rows if "min" in row), default=None)
    high = min((row["max"] for row in rows if "max" in row), default=None)
    if low is None and high is None:
        return max(points, key=lambda point: abs(point[1]))
    span = (high - low) if low is not None and high is not None else 1.0

    def margin(point):
        margins = []
        if low is not None:
            margins.append((point[1] - low) / span)
        if high is not None:
            margins.append((high - point[1]) / span)
        return min(margins)
    return min(points, key=margin)


def holds(rows, value):
    for row in rows:
        if "min" in row and value < row["min"]:
            return False
        if "max" in row and value > row["max"]:
            return False
    return True


def typical(points):
    """The value at tt, or the worst-magnitude seed at tt for a sampled row."""
    exact = [value for where, value, _ in points if where == "tt"]
    if exact:
        return exact[0]
    seeds = [value for where, value, _ in points if where.startswith("tt")]
    return max(seeds, key=abs) if seeds else None


def lines(spec, values, pending):
    table = []
    for title, names in LINES:
        rows = [spec[name] for name in names if name in spec]
        if len(rows) != len(names):
            raise TableError(f"{title}: rows {names} are not all in {CONFIG.name}")
        figure = rows[0]["figure"]
        bench = figure.split(".")[0]
        unit = rows[0].get("unit", "")
        per_row = [[(where, value) for where, value, _ in values.get(name, [])] for name in names]
        seen = {}
        for row_points in per_row:
            for where, value in row_points:
                seen[where] = value
        points = list(seen.items())
        source = SOURCES.get(bench, EXTRACTED)
        limit = limit_text(rows, unit)
        printed = all(row.get("stretch") or ("min" not in row and "max" not in row) for row in rows)
        waived = any(name in pending for name in names)

        if not points:
            status = "not measured" + (" (pending)" if waived else "")
            table.append([title, bench, limit, "", "", "", source, status])
            continue

        tt_value = typical([(where, value, unit) for where, value in points])
        # A low and a high row judge together; otherwise the last row, which covers every corner
        if len(rows) == 2 and "min" in rows[0] and "max" in rows[1]:
            where, worst = worst_of(rows, points)
        else:
            where, worst = worst_of([rows[-1]], per_row[-1] or points)
        if printed and rows[0].get("stretch") and ("min" in rows[0] or "max" in rows[0]):
            status = "met (stretch)" if holds(rows, worst) else "missed (stretch)"
        elif printed:
            status = "printed"
        else:
            status = "met" if all(holds([row], value) for row, row_points in zip(rows, per_row)
                                  for _, value in row_points) else "missed"
        if waived:
            status += " (pending)"
        suffix = f" {unit}" if unit else ""
        where = UNCORNERED.get(bench, where.split(" sample")[0].split(",")[0])
        if bench in UNCORNERED:
            tt_value = None
        table.append([title, bench, limit,
                      "" if tt_value is None else number(tt_value) + suffix,
                      number(worst) + suffix, where, source, status])
    return table


def load_goals(path):
    """Goal items of a signoff report, by name, with their status and value."""
    try:
        goals = json.loads(path.read_text())["checks"]["goals"]
        figures = {name: figure["value"] for name, figure in goals["figures"].items()}
        return {item["name"]: (item["status"], figures.get(item["name"])) for item in goals["items"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no readable goals ({error})") from None


def spread_lines(goals, limits):
    """Gain spread over the corners at each code, as signoff judged its two goals."""
    table = []
    for code in range(8):
        spec_goal, target_goal = f"gain_spread_c{code}_db", f"gain_spread_target_c{code}_db"
        title = f"Gain spread over the corners, code {code}"
        if spec_goal not in limits or target_goal not in limits:
            raise TableError(f"{title}: goals {spec_goal} and {target_goal} are not both in {CONFIG.name}")
        limit = f"{limits[spec_goal]:g} dB or less, project {limits[target_goal]:g} dB"
        if spec_goal not in goals or target_goal not in goals or goals[target_goal][1] is None:
            table.append([title, "ac", limit, "", "", "", EXTRACTED, "not measured"])
            continue
        met = goals[spec_goal][0] == "pass" and goals[target_goal][0] == "pass"
        table.append([title, "ac", limit, "", number(goals[target_goal][1]) + " dB", "4 corners", EXTRACTED,
                      "met" if met else "missed"])
    return table


def markdown(table):
    head = ["Figure", "Bench", "Limit", "tt", "Worst", "Worst at", "Netlist", "Status"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(cells) + " |" for cells in table]
    return "\n".join(out)


def restructured(table):
    head = ["Figure", "Bench", "Limit", "tt", "Worst", "Worst at", "Netlist", "Status"]
    out = [".. This table is written by doc/results_table.py from the values of a signoff run.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for cells in [head] + table:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run of signoff/rufvga.toml")
    parser.add_argument("--report", type=Path,
                        help="report.json of the same run (default: beside the spec folder of the values)")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--rst", type=Path, default=ROOT / "doc" / "results.rst")
    arguments = parser.parse_args()
    try:
        report = arguments.report or arguments.values.resolve().parent.parent / "report.json"
        table = lines(load_rows(), load_values(arguments.values), pending_rows(ROOT / "signoff" / "pending"))
        table += spread_lines(load_goals(report), goal_limits())
        text = arguments.readme.read_text()
        if README_START not in text or README_END not in text:
            raise TableError(f"{arguments.readme}: the results table markers are missing")
        before, rest = text.split(README_START, 1)
        _, after = rest.split(README_END, 1)
        arguments.readme.write_text(before + README_START + "\n" + markdown(table) + "\n" + README_END + after)
        arguments.rst.write_text(restructured(table))
    except (TableError, OSError, KeyError) as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 1
    print(f"results_table: {len(table)} lines into {arguments.readme.name} and {arguments.rst.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
