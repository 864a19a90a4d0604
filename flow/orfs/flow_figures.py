#!/usr/bin/env python3
# ============================================================================
# flow_figures.py  Worst corner slack and routing violations
# ============================================================================

import argparse
import re
import sys

RULE = re.compile(r"^-+$")
GROUP_ROW = re.compile(r"^(\S(?:.*\S)?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Slack summaries
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")


def read_table(lines, index, path, section):
    """Group slacks of one slack_only table starting at lines[index]."""
    if index + 1 >= len(lines) or lines[index].split() != ["Group", "Slack"] \
            or not RULE.match(lines[index + 1]):
        raise FigureError(f"{path}: no group table under '{section}'")
    slacks = {}
    index += 2
    while index < len(lines) and lines[index]:
        match = GROUP_ROW.match(lines[index])
        if not match:
            raise FigureError(f"{path}: unreadable line {lines[index]!r} under '{section}'")
        group, value = match.group(1), float(match.group(2))
        if group in slacks:
            raise FigureError(f"{path}: group {group!r} twice under '{section}'")
        slacks[group] = value
        index += 1
    if not slacks:
        raise FigureError(f"{path}: empty table under '{section}'")
    return slacks, index


def read_slack(path):
    """(corner, worst setup slack, worst hold slack) of one summary, in ns."""
    lines = [line.rstrip() for line in read_text(path).splitlines()]
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines or not lines[0].startswith("corner "):
        raise FigureError(f"{path}: no corner line")
    corner = lines[0].split(None, 1)[1].strip()

    worst = {}
    index = 1
    for section in ("setup", "hold"):
        while index < len(lines) and not lines[index]:
            index += 1
        if index >= len(lines) or lines[index] != section:
            raise FigureError(f"{path}: no '{section}' section")
        slacks, index = read_table(lines, index + 1, path, section)
        worst[section] = min(slacks.values())

    if any(line for line in lines[index:]):
        raise FigureError(f"{path}: unexpected text after the hold table")
    return corner, worst["setup"], worst["hold"]


def worst_slack(paths, corners):
    found = {}
    for path in paths:
        corner, setup, hold = read_slack(path)
        if corner in found:
            raise FigureError(f"{path}: corner {corner} given twice")
        found[corner] = (setup, hold)
    if set(found) != set(corners):
        raise FigureError(f"corners {sorted(found)} found, {sorted(corners)} expected")
    return min(value[0] for value in found.values()), min(value[1] for value in found.values())


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def count_violations(report, route_log):
    """Violations in the detailed router's report, checked against its log."""
    count = 0
    for line in read_text(report).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FigureError(f"{report}: unreadable line {line!r}")

    logged = ROUTE_COUNT.findall(read_text(route_log))
    if not logged:
        raise FigureError(f"{route_log}: no final violation count")
    if int(logged[-1]) != count:
        raise FigureError(f"{report} lists {count} violations, {route_log} counts {logged[-1]}")
    return count


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst slack over the corners and routing violations")
    parser.add_argument("--slack", nargs="+", required=True, help="slack summary of each corner")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    args = parser.parse_args(argv)

    try:
        setup, hold = worst_slack(args.slack, args.corners)
        violations = count_violations(args.drc, args.route_log)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
