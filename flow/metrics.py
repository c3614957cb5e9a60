#!/usr/bin/env python3
"""Worst slack over the slow and fast corners and routing violations of an ORFS run."""
import json
import math
import pathlib
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA gives a corner without a constrained path a slack of about 1e30 s.
NO_PATH_NS = 1e6


class MetricsError(Exception):
    pass


def slack(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MetricsError(f"{where}: slack is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise MetricsError(f"{where}: no constrained path (slack {text})")
    return value


def metric(path, key):
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MetricsError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MetricsError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(data, dict) or key not in data:
        raise MetricsError(f"{path}: no {key}")
    return data[key]


def corner_slacks(path):
    """Slack by (corner, check) from lines such as `slow setup 98.1234`."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MetricsError(f"{path}: {error.strerror}") from None
    slacks = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise MetricsError(f"{path}:{number}: unread line: {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise MetricsError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slacks[key] = slack(fields[2], f"{path}:{number}")
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise MetricsError(f"{path}: no {check} slack at {corner}")
    return slacks


def figures(log_dir, corner_report):
    report = log_dir / "6_report.json"
    slacks = corner_slacks(corner_report)
    result = {}
    for check in CHECKS:
        overall = slack(metric(report, f"finish__timing__{check}__ws"), report)
        result[f"{check}_slack_ns"] = min([overall] + [slacks[(corner, check)] for corner in CORNERS])

    route = log_dir / "5_2_route.json"
    violations = metric(route, ROUTE_KEY)
    if isinstance(violations, bool) or not isinstance(violations, int) or violations < 0:
        raise MetricsError(f"{route}: {ROUTE_KEY} is not a count: {violations!r}")
    result["route_violations"] = violations
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: metrics.py LOG_DIR CORNER_REPORT", file=sys.stderr)
        return 2
    try:
        result = figures(pathlib.Path(argv[1]), pathlib.Path(argv[2]))
    except MetricsError as error:
        print(f"metrics.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
