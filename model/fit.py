#!/usr/bin/env python3
"""Corner parameters of lpw_model from the model bench's block runs of lpw_core."""

import argparse
import math
import pathlib
import re
import sys

LEVELS_RUN = "levels"
CONVERSION_RUNS = ("block_100p", "block_316p", "block_3n16", "block_31n6")
LEVELS_NAMES = ("pd_level_v", "leak_a", "leak_ramp_a", "reset_a", "noise_v",
                "integration_noise_v", "reset_noise_v", "noise_band_hz")
CONVERSION_NAMES = ("current_a", "delta_t_s", "cross_s", "delay_s", "pd_reset_v")

# model_codes and model_time compare the model with the channel at these currents,
# so the fit must leave them out to keep both a prediction
COMPARED_CURRENTS = (1e-9, 10e-9)
COMPARED_BAND = 0.1

# block runs that disagree on the charge to the trip level by more than the specification's
# linearity limit cannot be one model
CHARGE_SPREAD_LIMIT = 0.05

# the delay measured on its own against the difference of the two times, which meas rounds
# to about a nanosecond each
DELAY_AGREEMENT_S = 10e-9

LINE = re.compile(r"^\s*(?:[A-Za-z]\w*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FitError(Exception):
    pass


def read_figures(path, names):
    """Each of names printed exactly once as 'name = number' in an ngspice log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise FitError(f"{path}:{number}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FitError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: {name} is {text}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{path}: no value for {', '.join(missing)}")
    return found


def line_fit(xs, ys):
    """Least-squares intercept and slope of ys against xs."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if count < 2 or spread == 0:
        raise FitError("the delay fit needs two different currents")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def delay_fit(xs, ys):
    """Least-squares t0 and k of t0 + k*x with neither below zero, and the free slope.

    The optimum is the free line when both are positive, else it lies on an edge:
    k = 0 with t0 the mean delay, or t0 = 0 with k through the origin.
    """
    free_t0, free_k = line_fit(xs, ys)
    if free_t0 >= 0 and free_k >= 0:
        return free_t0, free_k, free_k

    def squares(t0, k):
        return sum((t0 + k * x - y) ** 2 for x, y in zip(xs, ys))

    on_k_zero = (max(sum(ys) / len(ys), 0.0), 0.0)
    on_t0_zero = (0.0, max(sum(x * y for x, y in zip(xs, ys)) / sum(x * x for x in xs), 0.0))
    t0, k = min(on_k_zero, on_t0_zero, key=lambda pair: squares(*pair))
    return t0, k, free_k


def fit(levels, conversions):
    """Parameters of Δt(I) = Q/(I - I_leak) + t0 + k/sqrt(I/1 nA) and the rest of the corner file.

    Every block run measures the time from the fall of rst to pd passing the trip level
    (cross_s), to the rise of trip (delta_t_s), and the detector delay between the two on
    its own (delay_s), which t0 and k fit with neither below zero. The charge to the trip
    level is (I - I_leak) times cross_s, where I_leak is the mean leakage over the ramp:
    the switch's leakage falls steeply above the trip level, so its value there would
    overstate it several times when fast and hot.
    """
    leak = levels["leak_ramp_a"]
    charges = []
    inverse_roots = []
    delays = []
    for run in conversions:
        current = run["current_a"]
        for compared in COMPARED_CURRENTS:
            if abs(current / compared - 1) < COMPARED_BAND:
                raise FitError(f"a block run at {current:.3g} A: the fit must not use the currents "
                               "that the model is compared at")
        if current - leak <= 0:
            raise FitError(f"a block run at {current:.3g} A is below the leakage {leak:.3g} A")
        if run["cross_s"] <= 0 or run["delta_t_s"] < run["cross_s"] or run["delay_s"] <= 0:
            raise FitError(f"a block run at {current:.3g} A trips before pd reaches the trip level")
        if abs(run["delay_s"] - (run["delta_t_s"] - run["cross_s"])) > DELAY_AGREEMENT_S:
            raise FitError(f"a block run at {current:.3g} A: its delay of {1e9 * run['delay_s']:.4g} ns "
                           "disagrees with its times to the trip level and to the trip")
        charges.append((current - leak) * run["cross_s"])
        inverse_roots.append(1 / math.sqrt(current / 1e-9))
        delays.append(run["delay_s"])

    charge = sum(charges) / len(charges)
    spread = max(abs(each / charge - 1) for each in charges)
    if spread > CHARGE_SPREAD_LIMIT:
        listed = ", ".join(f"{1e15 * each:.4g}" for each in charges)
        raise FitError(f"the charges to the trip level ({listed} fC) differ by more than "
                       f"{100 * CHARGE_SPREAD_LIMIT:g} %, so the block runs disagree")

    t0, k, free_k = delay_fit(inverse_roots, delays)
    residual = max(abs(t0 + k * x - y) for x, y in zip(inverse_roots, delays))

    reset_level = sum(run["pd_reset_v"] for run in conversions) / len(conversions)
    swing = reset_level - levels["pd_level_v"]
    if swing <= 0:
        raise FitError(f"pd at reset ({reset_level:.4g} V) is not above the trip level "
                       f"({levels['pd_level_v']:.4g} V)")
    if levels["reset_a"] <= 0:
        raise FitError(f"I_RST is {levels['reset_a']:.3g} A")
    for name in ("noise_v", "integration_noise_v", "reset_noise_v"):
        if levels[name] <= 0:
            raise FitError(f"{name} is {levels[name]:.3g} V")
    if abs(math.hypot(levels["integration_noise_v"], levels["reset_noise_v"]) / levels["noise_v"] - 1) > 1e-3:
        raise FitError("noise_v is not the rms of the integration and the reset noise")

    parameters = {
        "swing_mv": 1e3 * swing,
        "trip_charge_fc": 1e15 * charge,
        "t0_ns": 1e9 * t0,
        "k_ns": 1e9 * k,
        "leak_pa": 1e12 * levels["leak_a"],
        "leak_ramp_pa": 1e12 * leak,
        "noise_uv": 1e6 * levels["noise_v"],
        "i_rst_na": 1e9 * levels["reset_a"],
    }
    checks = {
        "pd_trip_mv": 1e3 * levels["pd_level_v"],
        "charge_spread_pct": 100 * spread,
        "delay_residual_ns": 1e9 * residual,
        "k_free_ns": 1e9 * free_k,
    }
    for name, delay in zip(CONVERSION_RUNS, delays):
        checks[f"delay_{name.removeprefix('block_')}_ns"] = 1e9 * delay
    checks.update({
        "noise_band_khz": 1e-3 * levels["noise_band_hz"],
        "integration_noise_uv": 1e6 * levels["integration_noise_v"],
        "reset_noise_uv": 1e6 * levels["reset_noise_v"],
    })
    return parameters, checks


def corner_text(parameters, title):
    lines = [f"# {title}",
             "# swing and trip level: pd at the fall of rst, and pd where trip is at half supply in DC",
             "# t0_ns and k_ns: detector delay t0 + k/sqrt(I/1 nA) from pd's crossing to trip, neither below zero",
             "# leak_pa and leak_ramp_pa: current that lpw_core puts into pd at the trip level and its mean",
             "# from the reset level to the trip level; the model slows the fall by leak_ramp_pa",
             "# noise_uv: rms of the reset noise and of the integration noise over the detector's band"]
    lines += [f"{name} {value:.7g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=pathlib.Path, help="folder of the block runs")
    parser.add_argument("corner_file", type=pathlib.Path, nargs="?", help="corner file to write")
    parser.add_argument("--title", default="lpw_model corner parameters from model/fit.py",
                        help="first line of the corner file")
    parser.add_argument("--level", action="store_true",
                        help="print only the trip level in V, from the levels run")
    args = parser.parse_args(argv)

    try:
        levels = read_figures(args.run_dir / LEVELS_RUN / "run.log", LEVELS_NAMES)
        if args.level:
            print(f"{levels['pd_level_v']:.10g}")
            return 0
        if args.corner_file is None:
            raise FitError("no corner file named")
        conversions = [read_figures(args.run_dir / name / "run.log", CONVERSION_NAMES)
                       for name in CONVERSION_RUNS]
        parameters, checks = fit(levels, conversions)
    except FitError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1

    args.corner_file.write_text(corner_text(parameters, args.title))
    for name, value in {**parameters, **checks}.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
