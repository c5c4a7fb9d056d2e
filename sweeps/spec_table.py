#!/usr/bin/env python3
"""One table from several signoff sim runs, a column a run."""

import argparse
import csv
import re
import sys
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SIDES = (", low side", ", high side")


class TableError(Exception):
    pass


def read_table(path):
    """Rows of a signoff spec/table.md, as dictionaries keyed by its header."""
    if not path.is_file():
        raise TableError(f"{path}: missing; the run did not finish")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != HEADER:
        raise TableError(f"{path}: unexpected header {lines[0]!r}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1]):
        raise TableError(f"{path}: line 2 is not a table rule: {lines[1]!r}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if not (line.startswith("|") and line.endswith("|")):
            raise TableError(f"{path}:{number}: not a table row: {line!r}")
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]
        if len(cells) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(cells)} cells, expected {len(HEADER)}")
        row = dict(zip(HEADER, cells))
        if not row["Row"] or not row["Status"]:
            raise TableError(f"{path}:{number}: row name or status is empty")
        rows.append(row)
    return rows


def read_netlists(path):
    """Netlist kinds that a run's spec/values.csv names, such as schematic."""
    if not path.is_file():
        raise TableError(f"{path}: missing; the run did not finish")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or "netlist" not in reader.fieldnames:
            raise TableError(f"{path}: no netlist column")
        return {record["netlist"] for record in reader if record["netlist"]}


def outcome(status):
    """met, missed or printed, marked (stretch) where signoff says so, else signoff's own words."""
    words = {"met": "met", "missed": "missed", "measured": "printed", "printed": "printed"}
    first = status.split()[0] if status.split() else ""
    if first not in words:
        return status
    stretch = "(stretch)" in status and words[first] != "printed"
    return words[first] + (" (stretch)" if stretch else "")


def gates(status):
    """Whether a cell counts against the run: anything but met, printed or a stretch row."""
    word = outcome(status)
    if word.split()[0] not in ("met", "missed", "printed"):
        return True
    return not (word in ("met", "printed") or word.endswith("(stretch)"))


def cell(row):
    value = row["Worst"]
    if row["Limit"] in ("", "no limit") and row["Least"] and row["Least"] != row["Greatest"]:
        value = f"{row['Least']} to {row['Greatest']}"
    return f"{value} {outcome(row['Status'])}".strip()


def merge_sides(rows):
    """Join each low-side and high-side pair of rows into one, keeping the worse outcome."""
    merged = {}
    order = []
    for row in rows:
        name = row["Row"]
        for side in SIDES:
            if name.endswith(side):
                name = name[:-len(side)]
                break
        if name not in merged:
            merged[name] = dict(row, Row=name)
            order.append(name)
            continue
        first = merged[name]
        limits = [part for part in (first["Limit"], row["Limit"]) if part]
        text = " to ".join(part.split()[-1] for part in limits) if len(limits) == 2 else first["Limit"]
        first["Limit"] = text
        if gates(row["Status"]):
            first["Status"] = row["Status"]
            first["Worst"] = row["Worst"]
    return [merged[name] for name in order]


def build(runs, title, omit=None):
    """Markdown table and the count of cells that are not met or printed."""
    columns = []
    netlists = set()
    for run in runs:
        run = Path(run)
        print(f"reading {run}", file=sys.stderr)

        # Keep a run that left no table as a column of misses
        if not (run / "spec" / "table.md").exists():
            print(f"{run}: no spec/table.md, every row of it counts as not run", file=sys.stderr)
            columns.append((run.name, {}))
            continue
        rows = merge_sides(read_table(run / "spec" / "table.md"))
        netlists |= read_netlists(run / "spec" / "values.csv")
        columns.append((run.name, {row["Row"]: row for row in rows}))
    if not columns:
        raise TableError("no runs given")

    names = []
    for _, rows in columns:
        names += [name for name in rows if name not in names]

    # Leave out printed rows only, so that no miss is hidden
    if omit:
        printed = {name for _, rows in columns for name, row in rows.items()
                   if row["Limit"] in ("", "no limit")}
        names = [name for name in names if not (name in printed and re.search(omit, name))]
    if not names:
        raise TableError("no run left a table")

    source = f"figures from the {', '.join(sorted(netlists))}" if netlists else "no figure was measured"
    lines = [f"{title}: {source}. A row with mismatch samples gives its worst seed at each corner.", ""]
    lines.append("| Row | Limit | Unit | " + " | ".join(name for name, _ in columns) + " |")
    lines.append("|---|---|---|" + "---|" * len(columns))
    failures = 0
    for name in names:
        first = next(rows[name] for _, rows in columns if name in rows)
        cells = []
        for _, rows in columns:
            if name not in rows:
                cells.append("not run")
                failures += 1
                continue
            cells.append(cell(rows[name]))
            if gates(rows[name]["Status"]):
                failures += 1
        lines.append(f"| {name} | {first['Limit']} | {first['Unit']} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff sim --out folders, one a column")
    parser.add_argument("--title", default="Runs")
    parser.add_argument("--output", type=Path)
    parser.add_argument("--omit", help="leave out the rows whose name matches this pattern")
    arguments = parser.parse_args(argv)
    try:
        text, failures = build(arguments.runs, arguments.title, arguments.omit)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Write the table first, so that misses are recorded too
    if arguments.output:
        arguments.output.write_text(text)
        print(f"wrote {arguments.output}", file=sys.stderr)
    print(text, end="")
    if failures:
        print(f"{failures} cells missed or not measured", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
