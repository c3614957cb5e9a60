#!/usr/bin/env python3
"""lpw_model against the channel on transistors: codes at 10 nA, conversion time at 1 nA."""

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from fit import FitError, read_figures  # noqa: E402

CLOCK_HZ = 8e6
CHANNEL_NAMES = ("light_a", "stop_s", "fall_1", "trip_1", "valid_1", "code_1",
                 "fall_2", "trip_2", "valid_2", "code_2")
MODEL_LINE = re.compile(r"^conversion (\d+) code (\d+) timeout ([01]) overrange ([01]) "
                        r"delta_t_ns (\S+) trips (\d+)\s*$")


def read_model(path):
    """Codes and Δt of the two conversions of a model_bench_tb run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    conversions = {}
    done = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.startswith("conversion "):
            match = MODEL_LINE.match(line)
            if not match:
                raise FitError(f"{path}:{number}: cannot read {line!r}")
            index = int(match.group(1))
            delta_t_ns = float(match.group(5))
            if index in conversions or not math.isfinite(delta_t_ns):
                raise FitError(f"{path}:{number}: garbled conversion {index}")
            conversions[index] = {"code": int(match.group(2)), "delta_t_ns": delta_t_ns,
                                  "tripped": int(match.group(6)) >= index}
        elif line.strip() == "model bench done":
            done = True
    if not done or sorted(conversions) != [1, 2]:
        raise FitError(f"{path}: the model run did not finish two conversions")
    return conversions


def channel_code(run, index):
    """The code of conversion index, and whether it is only a lower bound."""
    fall, valid, code = run[f"fall_{index}"], run[f"valid_{index}"], run[f"code_{index}"]
    if valid > 0:
        if code < 0 or code != int(code):
            raise FitError(f"channel conversion {index}: code {code} with a valid strobe")
        return int(code), False
    if fall > 0:
        return math.floor((run["stop_s"] - fall) * CLOCK_HZ), True
    return None, True


def code_error(channel, model):
    """Worse difference of the two codes, first against first and second against second."""
    worst = None
    notes = []
    for index in (1, 2):
        code, bound = channel_code(channel, index)
        expected = model[index]["code"]
        if code is None:
            notes.append(f"channel conversion {index} never began")
            continue
        if bound:
            if code <= expected:
                raise FitError(f"channel conversion {index} had not ended after {code} counts, "
                               f"fewer than the model's {expected}, so the run was too short")
            notes.append(f"channel conversion {index} had not ended after {code} counts")
        difference = abs(code - expected)
        worst = difference if worst is None else max(worst, difference)
    if worst is None:
        raise FitError("the channel began no conversion")
    return worst, notes


def channel_time(run):
    """Δt of the second conversion at the channel's pins, and whether it is a lower bound."""
    for index in (2, 1):
        fall, trip, valid = run[f"fall_{index}"], run[f"trip_{index}"], run[f"valid_{index}"]
        if fall <= 0:
            continue
        if index == 2 and valid > 0:
            if trip <= fall:
                raise FitError("channel conversion 2 ended with no rise of trip")
            return trip - fall, False
        return run["stop_s"] - fall, True
    raise FitError("the channel began no conversion")


def time_error(channel, model):
    delta_t, bound = channel_time(channel)
    if not model[2]["tripped"]:
        raise FitError("the model's second conversion did not trip")
    expected = 1e-9 * model[2]["delta_t_ns"]
    notes = []
    if bound:
        if delta_t <= expected:
            raise FitError("the channel's conversion had not ended, and the run was too short to tell")
        notes.append(f"the channel's second conversion had not ended after {1e6 * delta_t:.1f} us")
    return 100 * abs(expected / delta_t - 1), delta_t, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("channel_10n", type=pathlib.Path, help="ngspice log of the channel at 10 nA")
    parser.add_argument("channel_1n", type=pathlib.Path, help="ngspice log of the channel at 1 nA")
    parser.add_argument("model_10n", type=pathlib.Path, help="Icarus log of the model at 10 nA")
    parser.add_argument("model_1n", type=pathlib.Path, help="Icarus log of the model at 1 nA")
    args = parser.parse_args(argv)

    try:
        channel_10n = read_figures(args.channel_10n, CHANNEL_NAMES)
        channel_1n = read_figures(args.channel_1n, CHANNEL_NAMES)
        model_10n = read_model(args.model_10n)
        model_1n = read_model(args.model_1n)
        codes, code_notes = code_error(channel_10n, model_10n)
        percent, delta_t, time_notes = time_error(channel_1n, model_1n)
    except FitError as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1

    for note in code_notes + time_notes:
        print(f"note: {note}, so the figure is a lower bound")
    figures = {
        "code_error_counts": codes,
        "time_error_pct": percent,
        "channel_code_10n_first": channel_code(channel_10n, 1)[0],
        "channel_code_10n_second": channel_code(channel_10n, 2)[0],
        "model_code_10n_first": model_10n[1]["code"],
        "model_code_10n_second": model_10n[2]["code"],
        "channel_time_1n_us": 1e6 * delta_t,
        "model_time_1n_us": 1e-3 * model_1n[2]["delta_t_ns"],
    }
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
