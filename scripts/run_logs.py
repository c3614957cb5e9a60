"""Figures that signoff's runs printed, read from their run.log files."""
import math
import re

# ngspice prefixes a vector of another plot with the plot's name (noise4.total_uv)
FIGURE = re.compile(r"^(?:[A-Za-z]\w*\.)?(\w+)\s+=\s+(\S+)\s*$")


class RunError(Exception):
    pass


def figures(log):
    """Every `name = number` line of a run log; the last value of a name wins."""
    if not log.is_file():
        raise RunError(f"{log}: no run log")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{log}: {match.group(1)} is not a number: {match.group(2)}") from None
    return values


def named(log, name):
    """One figure of a run log, which must be there and finite."""
    values = figures(log)
    if name not in values or not math.isfinite(values[name]):
        raise RunError(f"{log}: no figure {name}")
    return values[name]


def figure(folder, name):
    """The figure of the one run below folder."""
    logs = sorted(folder.glob("*/run.log"))
    if len(logs) != 1:
        raise RunError(f"{folder}: {len(logs)} run logs, expected one")
    return named(logs[0], name)


def sample_figures(folder, pattern, name, samples):
    """name from each mismatch sample's run.log below folder, exactly samples of them."""
    logs = sorted(folder.glob(f"{pattern}/run.log"))
    if len(logs) != samples:
        raise RunError(f"{folder}: {len(logs)} samples, expected {samples}")
    return [named(log, name) for log in logs]
