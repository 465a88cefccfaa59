# ==========================================================================
# flow_figures.py   Divider flow figures: slack and route violations
# ==========================================================================
"""Worst slack over the flow's corners, and its detailed-route violations.

python3 -m primereceiver.flow_figures --corner slow=FILE --corner fast=FILE
    --metrics 5_2_route.json --drc 5_route_drc.rpt

Each corner file holds 'setup_slack_ns X' and 'hold_slack_ns Y', written by
flow/timing.tcl with that corner alone loaded.
"""

import argparse
import json
import math
import sys
from pathlib import Path

SLACKS = ("setup_slack_ns", "hold_slack_ns")
DRC_METRIC = "detailedroute__route__drc_errors"


class FigureError(ValueError):
    """A flow report that is missing, malformed or inconsistent."""


def _read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise FigureError(f"{path}: cannot be read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise FigureError(f"{path}: not a text file") from error


def read_corner(path):
    """Return {slack name: ns} from one corner's file."""
    figures = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in SLACKS:
            raise FigureError(f"{path}:{number}: unreadable line '{line}'")
        if fields[0] in figures:
            raise FigureError(f"{path}:{number}: {fields[0]} given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise FigureError(f"{path}:{number}: '{fields[1]}' is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {fields[0]} is {fields[1]}")
        figures[fields[0]] = value
    missing = [name for name in SLACKS if name not in figures]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return figures


def worst_slack(corners):
    """Return {slack name: (worst ns, corner)} over {corner: figures}."""
    if not corners:
        raise FigureError("no corner given")
    worst = {}
    for name in SLACKS:
        corner = min(corners, key=lambda key: corners[key][name])
        worst[name] = (corners[corner][name], corner)
    return worst


def route_violations(metrics, report):
    """Return the detailed router's violation count, checked against its report."""
    try:
        data = json.loads(_read_text(metrics))
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics}: not JSON ({error.msg})") from None
    count = data.get(DRC_METRIC) if isinstance(data, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{metrics}: no count {DRC_METRIC}")

    # The router lists each violation under a 'violation type' line
    listed = sum(1 for line in _read_text(report).splitlines()
                 if line.strip().lower().startswith("violation type"))
    if listed != count:
        raise FigureError(f"{report} lists {listed} violations, {metrics} counts {count}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow_figures", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", required=True, metavar="NAME=FILE")
    parser.add_argument("--metrics", required=True, help="the flow's 5_2_route.json")
    parser.add_argument("--drc", required=True, help="the flow's 5_route_drc.rpt")
    arguments = parser.parse_args(argv)

    try:
        corners = {}
        for entry in arguments.corner:
            name, separator, path = entry.partition("=")
            if not separator or not name or not path or name in corners:
                raise FigureError(f"--corner '{entry}' is not a new NAME=FILE")
            corners[name] = read_corner(path)
        worst = worst_slack(corners)
        violations = route_violations(arguments.metrics, arguments.drc)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        for name in SLACKS:
            print(f"{name}_{corner} = {figures[name]:.4f}")
    for name in SLACKS:
        print(f"{name} = {worst[name][0]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
