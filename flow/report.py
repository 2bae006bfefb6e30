#!/usr/bin/env python3
"""Flow figures"""

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
TIME_UNIT = re.compile(r"^\s*time\s+(\S+)\s*$")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def route_violations(path):
    """The detailed router's count after its last iteration."""
    lines = read(path).splitlines()
    counts = []
    for number, line in enumerate(lines, 1):
        if "DRT-0199" in line:
            found = ROUTE_COUNT.match(line)
            if not found:
                raise ReportError(f"{path}:{number}: unreadable violation count: {line.strip()}")
            counts.append(int(found[1]))
    if not counts:
        raise ReportError(f"{path}: no violation count from the detailed router")
    if ROUTE_DONE not in lines:
        raise ReportError(f"{path}: the detailed router did not complete")
    return counts[-1]


def drc_violations(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ReportError(f"{path}: not a report database with categories and items")
    return len(items.findall("item"))


def slacks(path):
    """Worst setup and hold slack (ns) in one corner's report_checks output."""
    text = read(path)
    units = [TIME_UNIT.match(line) for line in text.splitlines()]
    units = [found[1] for found in units if found]
    if not units:
        raise ReportError(f"{path}: no report_units section")
    if units != ["1ns"]:
        raise ReportError(f"{path}: time unit {units[0]}, expected 1ns")

    worst = {"max": [], "min": []}
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    for block in blocks:
        kinds = [found[1] for found in map(PATH_TYPE.match, block.splitlines()) if found]
        lines = [line for line in block.splitlines() if "slack (" in line]
        if len(kinds) != 1 or len(lines) != 1:
            raise ReportError(f"{path}: a path without exactly one type and one slack: {block.splitlines()[0]}")
        found = SLACK.match(lines[0])
        if not found:
            raise ReportError(f"{path}: unreadable slack: {lines[0].strip()}")
        value = float(found[1])
        if (value < 0) != (found[2] == "VIOLATED"):
            raise ReportError(f"{path}: slack {found[1]} marked {found[2]}")
        worst[kinds[0]].append(value)

    for kind, check in (("max", "setup"), ("min", "hold")):
        if not worst[kind]:
            raise ReportError(f"{path}: no {check} paths (Path Type: {kind})")
    return min(worst["max"]), min(worst["min"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="detailed-route log")
    parser.add_argument("--drc", required=True, help="final DRC report database")
    parser.add_argument("--timing", nargs=2, action="append", required=True, metavar=("CORNER", "REPORT"))
    options = parser.parse_args()

    try:
        figures = {"route_violations": route_violations(options.route) + drc_violations(options.drc)}
        corners = {}
        for corner, path in options.timing:
            if not re.fullmatch(r"\w+", corner) or corner in corners:
                raise ReportError(f"corner name {corner!r} is not a single new word")
            corners[corner] = slacks(path)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    figures["setup_slack_ns"] = min(setup for setup, _ in corners.values())
    figures["hold_slack_ns"] = min(hold for _, hold in corners.values())
    for corner, (setup, hold) in corners.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
