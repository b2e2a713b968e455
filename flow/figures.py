# Monitor flow figures

import argparse
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COUNTS = ("antenna_nets", "unrouted_nets")

# OpenSTA gives a huge slack where no path is constrained.
LARGEST_SLACK_NS = 1000.0


def _read(path, what):
    path = Path(path)
    try:
        return path, path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {what} {path}: {error.strerror}") from error


def _count(token, where):
    if not token.isdigit():
        raise ValueError(f"{where}: '{token}' is not a count")
    return int(token)


def read_timing(path):
    """Slacks in ns by (corner, check), and the antenna and unrouted net counts, from the report script."""
    path, text = _read(path, "timing report")
    slacks = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path.name} line {number}"
        tokens = line.split()
        if not tokens:
            continue

        # Slack lines
        if tokens[0] == "slack":
            if len(tokens) != 4 or tokens[1] not in CORNERS or tokens[2] not in CHECKS:
                raise ValueError(f"{where}: '{line.strip()}' is not 'slack CORNER setup|hold NS'")
            key = (tokens[1], tokens[2])
            if key in slacks:
                raise ValueError(f"{where}: {key[0]} {key[1]} slack given twice")
            try:
                slack = float(tokens[3])
            except ValueError:
                raise ValueError(f"{where}: '{tokens[3]}' is not a slack") from None
            if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
                raise ValueError(f"{where}: {key[0]} {key[1]} slack {tokens[3]} means no constrained path")
            slacks[key] = slack
            continue

        # Count lines
        if tokens[0] in COUNTS and len(tokens) == 2:
            if tokens[0] in counts:
                raise ValueError(f"{where}: {tokens[0]} given twice")
            counts[tokens[0]] = _count(tokens[1], where)
            continue
        raise ValueError(f"{where}: cannot read '{line.strip()}'")

    # Check completeness
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise ValueError(f"{path.name} gives no {check} slack at {corner}")
    for name in COUNTS:
        if name not in counts:
            raise ValueError(f"{path.name} gives no {name}")
    return slacks, counts


def count_route_violations(path):
    """Markers in the detailed router's DRC report, one 'violation type:' line each."""
    path, text = _read(path, "router DRC report")
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not stripped.startswith(("srcs:", "bbox =")):
            raise ValueError(f"{path.name} line {number}: cannot read '{stripped}'")
    return count


def count_drc_items(path):
    """Items in a KLayout report database."""
    path, text = _read(path, "DRC report")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"{path.name} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ValueError(f"{path.name} has no list of items")
    return len(items.findall("item"))


def figures(timing, route_drc, drc):
    """Worst slack over both corners and checks, and every violation added up."""
    slacks, counts = read_timing(timing)
    parts = {
        "route_drc_violations": count_route_violations(route_drc),
        "klayout_drc_violations": count_drc_items(drc),
        "antenna_nets": counts["antenna_nets"],
        "unrouted_nets": counts["unrouted_nets"],
    }
    result = {f"{check}_slack_{corner}_ns": slacks[(corner, check)] for corner in CORNERS for check in CHECKS}
    result.update(parts)
    result["worst_slack_ns"] = min(slacks.values())
    result["violations"] = sum(parts.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst slack and violations of the routed monitor")
    parser.add_argument("--timing", required=True, help="slack and count file of flow/report.tcl")
    parser.add_argument("--route-drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--drc", required=True, help="KLayout's report database of the final GDS")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.timing, arguments.route_drc, arguments.drc)
    except ValueError as error:
        print(f"monitor_flow: {error}", file=sys.stderr)
        return 1

    # Print the parts, then the two figures
    for name, value in values.items():
        if name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
