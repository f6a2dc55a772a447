#!/usr/bin/env python3
"""Prints the routed checker's figures from the ORFS logs."""
import argparse
import re
import sys
from pathlib import Path


class FigureError(Exception):
    pass


def last(pattern, path, convert=float):
    """The last match of pattern's one group in a log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FigureError(f"{path}: no line matches '{pattern}'")
    return convert(found[-1])


def figures(logs):
    logs = Path(logs)
    floorplan, route = logs / "2_1_floorplan.log", logs / "5_2_route.log"
    return [
        ("core area", last(r"Core area:\s+([\d.]+) um\^2", floorplan), "um2"),
        ("cell area", last(r"Total instances area:\s+([\d.]+) um\^2", floorplan), "um2"),
        ("utilisation", 100 * last(r"Effective utilization:\s+([\d.]+)", floorplan), "%"),
        ("instances", last(r"Number of instances:\s+(\d+)", floorplan, int), ""),
        ("wire length", last(r"^Total wire length = (\d+) um", route, int), "um"),
        ("vias", last(r"^Total number of vias = (\d+)", route, int), ""),
        ("router violations", last(r"Number of violations = (\d+)", route, int), ""),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", required=True, help="ORFS log folder of the design")
    parser.add_argument("--cores", type=int, required=True)
    parser.add_argument("--seconds", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        rows = figures(args.logs)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    rows.append(("ORFS wall time", args.seconds, f"s on {args.cores} cores"))
    for name, value, unit in rows:
        shown = f"{value:.1f}" if isinstance(value, float) else str(value)
        print(f"{name:<18} {shown:>9} {unit}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
