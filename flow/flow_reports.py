"""Readers of the stock flow's reports."""

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report missing")
    return path.read_text(errors="replace")


def last_count(path, pattern, what):
    """The number in the last line of a log that matches pattern."""
    counts = [int(match.group(1)) for match in re.finditer(pattern, read_text(path), re.MULTILINE)]
    if not counts:
        raise ReportError(f"{path}: no line giving the {what}")
    return counts[-1]


def count_entries(report_path, opens):
    """Entries of a report whose first line passes opens and whose details are indented below it."""
    count = 0
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if opens(line):
            count += 1
        elif line.strip() and line[0] in " \t" and count:
            continue
        elif line.strip():
            raise ReportError(f"{report_path}:{number}: unparsed line: {line.strip()}")
    return count


def count_route_drc(report_path, log_path):
    """Violations in the detailed router's final DRC report, checked against its log.

    An empty report is a clean route. Every violation opens with a 'violation type:' line and
    its details are indented below it."""
    count = count_entries(report_path, lambda line: line.startswith("violation type: ") and line[16:].strip())

    logged = last_count(log_path, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "router's violation count")
    if logged != count:
        raise ReportError(f"{report_path} lists {count} violations, the router's log {logged}")
    return count


def count_antennas(report_path, log_path):
    """Nets in the antenna report written after detailed routing, checked against the log."""
    count = count_entries(report_path, lambda line: re.fullmatch(r"Net \S+.*", line))

    logged = last_count(log_path, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna checker's net count")
    if logged != count:
        raise ReportError(f"{report_path} lists {count} nets, the antenna checker's log {logged}")
    return count


def count_klayout_drc(path, top_cell):
    """Markers in the KLayout DRC database of the platform's deck."""
    text = read_text(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: unreadable DRC database: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: not a KLayout report database (root {root.tag})")
    if root.findtext("top-cell") != top_cell:
        raise ReportError(f"{path}: DRC ran on {root.findtext('top-cell')}, expected {top_cell}")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items section")
    return len(items.findall("item"))


TIMING_LINE = re.compile(r"flow_timing (\w+) (\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")


def read_timing(text, corner):
    """Worst setup and hold slack of one corner from the timing script's output."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("flow_timing"):
            continue
        match = TIMING_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{corner}: unparsed timing line: {line.strip()}")
        line_corner, check, value = match.groups()
        if line_corner != corner:
            raise ReportError(f"{corner}: timing line of corner {line_corner}")
        if check not in ("setup", "hold"):
            raise ReportError(f"{corner}: unknown check {check}")
        if check in slacks:
            raise ReportError(f"{corner}: {check} slack given twice")
        slacks[check] = float(value)

    for check in ("setup", "hold"):
        if check not in slacks:
            raise ReportError(f"{corner}: no {check} slack")
    return slacks


def figures(route, antennas, klayout, slacks):
    """The bench's figures, with each slack the worst over the corners."""
    if sorted(slacks) != ["fast", "slow"]:
        raise ReportError(f"slacks of corners {sorted(slacks)}, expected fast and slow")
    values = {
        "route_drc_violations": route,
        "antenna_violations": antennas,
        "klayout_drc_violations": klayout,
        "violations": route + antennas + klayout,
    }
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            values[f"{check}_slack_{corner}_ns"] = slacks[corner][check]
        values[f"{check}_slack_ns"] = min(slacks[corner][check] for corner in ("slow", "fast"))
    return values
