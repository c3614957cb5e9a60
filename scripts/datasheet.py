#!/usr/bin/env python3
"""Tables and plots of doc/datasheet.rst, from a whole signoff run and the model's records."""
import argparse
import csv
import math
import pathlib
import statistics
import sys
import tomllib

from run_logs import RunError, named, sample_figures

CORNERS = ["tt", "ss_1p08v_0c", "ff_1p32v_70c"]
ELECTRON = 1.602176634e-19
BEGIN = ".. generated results: begin"
END = ".. generated results: end"


# values.csv of a run

def corner_of(where):
    """The corner of a values.csv 'where' cell: 'tt', 'tt temp=70.0', 'tt, sigma/mean of 40 samples'."""
    corner = where.split(",")[0].split()[0] if where.strip() else ""
    if not corner:
        raise RunError(f"no corner in {where!r}")
    return corner


def read_values(path):
    """{(row, corner): (value, unit, netlist)} of a spec/values.csv."""
    if not path.is_file():
        raise RunError(f"{path}: no values.csv")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise RunError(f"{path}: not a values.csv")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: {line['row']} is not a number: {line['value']!r}") from None
            if not math.isfinite(value):
                raise RunError(f"{path}: {line['row']} is not finite")
            values[(line["row"], corner_of(line["where"]))] = (value, line["unit"], line["netlist"])
    if not values:
        raise RunError(f"{path}: no figures")
    return values


def worst_corner(by_corner, higher_is_worse=True):
    """The corner whose figure is worst; ties go to the first corner given."""
    if not by_corner:
        raise RunError("no corners to choose from")
    pick = max if higher_is_worse else min
    return pick(by_corner, key=lambda corner: by_corner[corner])


# the photodiode's own noise

def shot_noise_uv(current, capacitance, f_low=1.0):
    """rms of a current's shot noise integrated on a capacitor, from f_low upwards, in uV.

    The density 2qI/(2 pi f C)^2 integrates from f_low to infinity to qI/(2 pi^2 C^2 f_low).
    """
    if current < 0 or capacitance <= 0 or f_low <= 0:
        raise ValueError("current, capacitance and f_low must be positive")
    return 1e6 * math.sqrt(ELECTRON * current / (2 * math.pi**2 * capacitance**2 * f_low))


def dark_current(temperature):
    """The bench's dark current: 1 pA at 27 C, doubling every 8 C."""
    return 1e-12 * 2 ** ((temperature - 27) / 8)


# spectra and samples

def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file."""
    if not path.is_file():
        raise RunError(f"{path}: no spectrum")
    frequencies, densities = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            frequency, density = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise RunError(f"{path}:{number}: not two numbers: {line!r}") from None
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise RunError(f"{path}: not a spectrum over rising frequencies")
    return frequencies, densities


def swing_samples(run, samples):
    """swing_mv of each mismatch sample at tt."""
    return sample_figures(run / "spec" / "swing", "tt_sample_*", "swing_mv", samples)


def bench_figure(run, bench, corner, name):
    """A figure of one bench at one corner of a whole run; a command bench logs to command.log."""
    folder = run / "spec" / bench / corner
    command_log = folder / "command.log"
    return named(command_log if command_log.is_file() else folder / "run.log", name)


def run_commit(run):
    """The commit line that `make signoff` recorded beside a run, or that was copied with it."""
    path = run / "run_commit"
    if not path.is_file() or not path.read_text().split():
        raise RunError(f"{run}: no commit recorded")
    return " ".join(path.read_text().split())


# reStructuredText

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def number(value, digits=4):
    return f"{value:.{digits}g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']}")
    if "max" in row:
        parts.append(f"≤ {row['max']}")
    return " and ".join(parts)


def results_table(rows, extracted, schematic):
    """Every row of the configuration: schematic and extracted figure at each corner."""
    lines = []
    for row in rows:
        cells = [row["name"], row.get("unit", ""), limit_text(row)]
        for corner in CORNERS:
            pair = []
            for values in (schematic, extracted):
                entry = values.get((row["name"], corner))
                pair.append(number(entry[0]) if entry else "–")
            cells.append(" / ".join(pair))
        lines.append(cells)
    return table(["row", "unit", "limit"] + [f"{corner} (schematic / extracted)" for corner in CORNERS], lines)


# transistor points of the transfer curve

TRANSFER_POINTS = [("transfer", 100e-12, "charge_100p_fc"), ("transfer", 316e-12, "charge_316p_fc"),
                   ("transfer", 1e-9, "charge_1n_fc"), ("transfer", 3.16e-9, "charge_3n16_fc"),
                   ("transfer", 10e-9, "charge_10n_fc")]
FAINT_POINTS = [("faint", 10e-12, "charge_10p_fc"), ("faint", 31.6e-12, "charge_31p6_fc")]


def transfer_points(run, corner):
    """(current, charge in fC) of the transfer bench, and of the faint bench at tt."""
    points = TRANSFER_POINTS + (FAINT_POINTS if corner == "tt" else [])
    return sorted((current, bench_figure(run, bench, corner, name)) for bench, current, name in points)


def read_curve(path):
    """{corner: [(current, charge in fC, counted)]} of the model's transfer-curve record."""
    if not path.is_file():
        raise RunError(f"{path}: no transfer-curve record")
    curve = {}
    with path.open(newline="") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames is None or not {"corner", "current_a", "charge_fc", "counted"} <= set(reader.fieldnames):
        raise RunError(f"{path}: not a transfer-curve record")
    for line in reader:
        try:
            point = (float(line["current_a"]), float(line["charge_fc"]), line["counted"] == "1")
        except (TypeError, ValueError):
            raise RunError(f"{path}: garbled line {line}") from None
        curve.setdefault(line["corner"], []).append(point)
    if sorted(curve) != sorted(CORNERS):
        raise RunError(f"{path}: corners {sorted(curve)}, expected {sorted(CORNERS)}")
    return curve


def read_codes(path):
    """Codes of the model's histogram record."""
    if not path.is_file():
        raise RunError(f"{path}: no histogram record")
    with path.open(newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames is None or "code" not in reader.fieldnames:
            raise RunError(f"{path}: not a histogram record")
        try:
            codes = [int(line["code"]) for line in reader]
        except (TypeError, ValueError):
            raise RunError(f"{path}: a code is not a whole number") from None
    if len(codes) < 2:
        raise RunError(f"{path}: {len(codes)} codes")
    return codes


def mean_and_sigma(values):
    return statistics.mean(values), statistics.stdev(values)


def reachable(points, temperature):
    """Points at or above the bench's dark current at that temperature, which I always includes."""
    return [point for point in points if point[0] >= dark_current(temperature) * (1 - 1e-9)]


def pyplot():
    """matplotlib's pyplot without a display; imported here, so the tests need no matplotlib."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure_, path):
    figure_.tight_layout()
    figure_.savefig(path)
    pyplot().close(figure_)


def plot_transfer(run, curve, temperatures, path):
    figure_, axes = pyplot().subplots(figsize=(6, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ["C0", "C1", "C3"]):
        model = reachable(sorted(curve[corner]), temperatures[corner])
        axes.semilogx([p[0] for p in model], [p[1] for p in model], color=colour, label=f"model, {corner}")
        points = transfer_points(run, corner)
        axes.semilogx([p[0] for p in points], [p[1] for p in points], "o", color=colour, markersize=4,
                      label=f"extracted core, {corner}")
    axes.set_xlabel("diode current (A)")
    axes.set_ylabel("I·Δt (fC)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="center left")
    save(figure_, path)


def plot_swing(swings, path):
    figure_, axes = pyplot().subplots(figsize=(6, 3), dpi=100)
    axes.hist(swings, bins=12, color="C0")
    axes.set_xlabel("swing at tt (mV)")
    axes.set_ylabel("samples")
    save(figure_, path)


def plot_noise(frequencies, densities, corner, path):
    figure_, axes = pyplot().subplots(figsize=(6, 3), dpi=100)
    axes.loglog(frequencies, [1e9 * density for density in densities], color="C3")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at pd (nV/√Hz)")
    axes.set_title(f"integration point, {corner}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure_, path)


# the generated section

SWITCH_LENGTHS = [("0.13", "leak_l0p13_pa"), ("0.2", "leak_l0p2_pa"), ("0.3", "leak_l0p3_pa"),
                  ("0.5", "leak_l0p5_pa"), ("1", "leak_l1_pa"), ("2", "leak_l2_pa"), ("4", "leak_l4_pa")]
MODEL_PARAMETERS = [("trip_charge_fc", "trip charge (fC)"), ("swing_mv", "swing (mV)"),
                    ("t0_ns", "t_0 (ns)"), ("k_ns", "k (ns at 1 nA)"), ("leak_pa", "I_leak at the trip level (pA)"),
                    ("leak_ramp_pa", "I_leak over the ramp (pA)"),
                    ("noise_uv", "noise at pd over the detector's band (uV rms)"),
                    ("integration_noise_uv", "integration part (uV rms)"), ("reset_noise_uv", "reset part (uV rms)"),
                    ("noise_band_khz", "detector's noise band (kHz)"), ("i_rst_na", "I_RST (nA)"),
                    ("delay_residual_ns", "worst residual of the delay fit (ns)"),
                    ("k_free_ns", "k without its bound (ns at 1 nA)")]
MODEL_ROWS = [("channel_code_10n_first", "channel, first code at 10 nA"),
              ("model_code_10n_first", "model, first code at 10 nA"),
              ("channel_code_10n_second", "channel, second code at 10 nA"),
              ("model_code_10n_second", "model, second code at 10 nA"),
              ("code_error_counts", "code error at 10 nA (counts)"),
              ("channel_time_1n_us", "channel, Δt at 1 nA (us)"),
              ("model_time_1n_us", "model, Δt at 1 nA (us)"),
              ("time_error_pct", "time error at 1 nA (%)")]


DETECTOR_FIGURES = [("edge", "trip_rise_100p_ns", "trip 10-90 % rise at 100 pA (ns)"),
                    ("edge", "trip_rise_10p_ns", "trip 10-90 % rise at 10 pA (ns)"),
                    ("edge", "crossing_charge_100p_pc", "charge per crossing at 100 pA (pC)"),
                    ("edge", "crossing_charge_10p_pc", "charge per crossing at 10 pA (pC)"),
                    ("edge", "crossing_peak_100p_na", "peak current over the crossing at 100 pA (nA)"),
                    ("edge", "approach_peak_na", "peak current before trip leaves vss, worse slope (nA)"),
                    ("edge", "hysteresis_vc_mv", "hysteresis on vc (mV)"),
                    ("edge", "hysteresis_pd_mv", "hysteresis referred to pd (mV)"),
                    ("channel", "trip_clear_ns", "trip cleared after edge 1 (ns)")]
POWER_FIGURES = [("sleep", "sleep_dark_na", "asleep, dark (nA)"),
                 ("sleep", "sleep_lit_na", "asleep, 10 nA (nA)"),
                 ("sleep", "switch_gate_max_mv", "switch's worst gate voltage asleep at 10 nA (mV)"),
                 ("sleep", "wake_charge_pc", "charge of a wake, reset and 1 nA conversion (pC)"),
                 ("sleep", "power_10sps_na", "mean current at ten conversions a second at 1 nA (nA)"),
                 ("sleep", "wake_first_pct", "first conversion after a wake against the next (%)"),
                 ("channel", "iavg_na", "mean current, continuous at 1 nA (nA)"),
                 ("channel", "iavg_10n_na", "mean current, continuous at 10 nA (nA)")]
ENERGY_CURRENTS = [100e-12, 316e-12, 1e-9, 3.16e-9, 10e-9]
READINGS_PER_SECOND = 10
CONTROLLER_ENERGIES = [(100e-12, "controller_energy_100p_pj"), (1e-9, "controller_energy_pj"),
                       (10e-9, "controller_energy_10n_pj")]


def config_tables(config, key):
    """The [[key]] tables of a configuration and of the files that it includes."""
    data = tomllib.loads(config.read_text())
    tables = config_tables(pathlib.Path(data["include"]), key) if "include" in data else []
    return tables + data.get(key, [])


def config_corners(config):
    corners = config_tables(config, "corner")
    if sorted(corner["name"] for corner in corners) != sorted(CORNERS):
        raise RunError(f"{config}: corners are not {', '.join(CORNERS)}")
    return corners


def generated(run, schematic, curve_path, histogram_path, switch_run, config, out):
    rows = config_tables(config, "spec")
    extracted_values = read_values(run / "spec" / "values.csv")
    schematic_values = read_values(schematic / "spec" / "values.csv")
    lines = [BEGIN, "", f".. Written by scripts/datasheet.py (make datasheet); do not edit by hand.", ""]

    # runs
    lines += ["Results", "-------", "",
              f"The extracted figures come from `make signoff` at commit {run_commit(run)}, in which signoff "
              "simulated the extracted layout of lpw_core (Magic's capacitance extraction) with the schematic "
              "of lpw_driver. signoff labels these figures \"schematic\" in its own tables, because lpw_driver "
              "is in every bench. The schematic figures come from `make schematic-run` at commit "
              f"{run_commit(schematic)}, the same benches on the schematic of lpw_core. The model's figures come "
              "from the model bench of the extracted run.", ""]
    lines += results_table(rows, extracted_values, schematic_values)

    # sensing transistor
    lines += ["Sensing transistor", "------------------", "",
              "Operating point of lpw_sense alone, diode-connected, at the nominal I_INT (50 nA) and I_RST "
              "(1.65 uA), from the sense_op bench of the extracted run (the device is the same in both runs).", ""]
    sense = []
    for corner in CORNERS:
        sense.append([corner] + [number(bench_figure(run, "sense_op", corner, name)) for name in
                                 ("vgs_int_mv", "vgs_rst_mv", "gmid_int", "gmid_rst", "gmid_ratio")])
    lines += table(["corner", "V_GS at I_INT (mV)", "V_GS at I_RST (mV)", "g_m/I_D at I_INT (1/V)",
                    "g_m/I_D at I_RST (1/V)", "ratio"], sense)

    # switch
    leak_corner = "ff_1p32v_70c"
    leak_log = switch_run / "spec" / "switch_leakage" / leak_corner / "run.log"
    lines += ["Switch leakage against length", "-----------------------------", "",
              f"Off current of one 0.5 um wide sg13_lv NMOS at {leak_corner}, gate and bulk at 0 V, drain at "
              "vdda and source at pd's trip level (0.154 V), from `signoff sim signoff/lipwmfront.toml "
              f"switch_leakage --corner {leak_corner}` at commit {run_commit(switch_run)}.", ""]
    lines += table(["L (um)"] + [length for length, _ in SWITCH_LENGTHS],
                   [["leakage (pA)"] + [number(named(leak_log, name), 3) for _, name in SWITCH_LENGTHS]])

    # transfer and swing plots
    curve = read_curve(curve_path)
    temperatures = {corner["name"]: corner["temp"] for corner in config_corners(config)}
    plot_transfer(run, curve, temperatures, out / "datasheet_transfer.png")
    swing_row = next(row for row in rows if row["name"] == "swing_match")
    swings = swing_samples(run, swing_row["samples"])
    plot_swing(swings, out / "datasheet_swing.png")
    mean, sigma = mean_and_sigma(swings)
    codes = read_codes(histogram_path)
    code_mean, code_sigma = mean_and_sigma(codes)
    lines += ["Transfer and swing", "------------------", "",
              ".. image:: datasheet_transfer.png", "",
              "I·Δt against the diode current. The lines are the model (`make transfer-curve`, "
              f"{curve_path.name}); below about 15 pA they are the model's Δt with the counter left out, because "
              "a conversion there outlasts the 16-bit counter. Each line starts at the dark current of its "
              f"corner ({number(1e12 * dark_current(temperatures['ff_1p32v_70c']), 3)} pA at ff_1p32v_70c), "
              "because I includes it. The points are the transfer and faint benches of the extracted run.", "",
              ".. image:: datasheet_swing.png", "",
              f"Swing of {len(swings)} mismatch samples at tt, extracted run: mean {number(mean)} mV, sigma "
              f"{number(sigma, 3)} mV ({number(100 * sigma / mean, 3)} % of the mean, untrimmed).", "",
              f"The model's codes of {len(codes)} conversions at 1 nA at tt, with its noise at pd "
              f"(`make histogram`, {histogram_path.name}), have a mean of {number(code_mean, 5)} and a sigma of "
              f"{number(code_sigma, 2)} counts, from {min(codes)} to {max(codes)}.", ""]

    # noise
    totals = {corner: bench_figure(run, "noise", corner, "total_uv") for corner in CORNERS}
    worst = worst_corner(totals)
    spectrum = read_spectrum(run / "spec" / "noise" / worst / "pd_noise_spectrum.txt")
    plot_noise(*spectrum, worst, out / "datasheet_noise.png")
    charge = bench_figure(run, "model", "tt", "trip_charge_fc") * 1e-15
    capacitance = charge / (bench_figure(run, "model", "tt", "swing_mv") * 1e-3)
    lines += ["Noise", "-----", "",
              ".. image:: datasheet_noise.png", "",
              f"The noise at pd is an estimate from .noise at the integration point (ngspice has no periodic "
              f"noise analysis), with the reset kT/C from .noise at the reset point added. The worst corner is "
              f"{worst}, at {number(totals[worst])} uV rms from 1 Hz to 100 kHz; the plot is its spectrum at "
              "the integration point.", "",
              "The photodiode's own shot noise belongs to the sensor and is not counted in that figure. Its "
              f"dark current alone gives {number(shot_noise_uv(dark_current(27), capacitance), 3)} uV rms at "
              f"27 °C and {number(shot_noise_uv(dark_current(70), capacitance), 3)} uV at 70 °C from 1 Hz, on "
              f"the {number(1e12 * capacitance, 3)} pF that the model's fit puts on pd at tt. Over one "
              "conversion the photocurrent's shot noise on the trip charge is sqrt(q·Q), "
              f"{number(conversion_shot_noise_uv(charge, capacitance), 3)} uV at pd, or "
              f"{number(100 * math.sqrt(ELECTRON / charge), 2)} % of the code at any light level.", ""]

    # detector
    detector = [[title] + [number(bench_figure(run, bench, corner, name), 3) for corner in CORNERS]
                for bench, name, title in DETECTOR_FIGURES]
    lines += ["Detector edge", "-------------", "",
              "The edge bench of the extracted run drives pd with a source from 3 mV above the level where out1 "
              "crosses mid-rail, falling at the slope of 100 pA and then of 10 pA on 1 pF, after a short reset. "
              "The charge is what lpw_core draws from vdda above its value where out1 leaves vdda, up to trip's "
              "90 % point, and its peak is also given up to trip's 10 % point. The hysteresis comes from the "
              "bench's held copy, swept down and then up. "
              "The clearing time is the channel bench's worst of its three conversions, from edge 1 to trip's "
              "last fall before edge 9 (0 where trip stayed low).", ""]
    lines += table(["figure"] + CORNERS, detector)

    # model
    parameters = [[title] + [number(bench_figure(run, "model", corner, name)) for corner in CORNERS]
                  for name, title in MODEL_PARAMETERS + MODEL_ROWS]
    lines += ["Model against the transistors", "-----------------------------", "",
              "model/lpw_model.sv is fitted at each corner from block runs of the extracted lpw_core at "
              "100 pA, 316 pA, 3.16 nA and 31.6 nA, an .op at the trip level and .noise, and never at 1 nA or "
              "10 nA, so the comparison at those currents tests a prediction. The detector delay is measured "
              "from pd passing its DC trip level to trip and fitted as t_0 + k/sqrt(I/1 nA) with neither below "
              "zero. The noise is the reset kT/C and the integration noise over the detector's own noise band. "
              "Model bench of the extracted run:", ""]
    lines += table(["figure"] + CORNERS, parameters)

    # sleep and power
    sleep_rows = [[title] + [number(bench_figure(run, bench, corner, name)) for corner in CORNERS]
                  for bench, name, title in POWER_FIGURES]
    supplies = {corner["name"]: corner["vdd"] for corner in config_corners(config)}
    energies = {}
    for corner in CORNERS:
        cycles = [(light, 1e-6 * bench_figure(run, "channel", corner, length),
                   1e-9 * bench_figure(run, "channel", corner, mean))
                  for light, length, mean in ((1e-9, "cycle_1n_us", "iavg_na"), (10e-9, "cycle_10n_us", "iavg_10n_na"))]
        charge = 1e-15 * bench_figure(run, "transfer", corner, "charge_1n_fc")
        energies[corner] = conversion_energy_pj(cycles, charge, supplies[corner], ENERGY_CURRENTS)
    energy_rows = [[number(1e9 * current, 3)] + [number(energies[corner][index], 3) for corner in CORNERS]
                   for index, current in enumerate(ENERGY_CURRENTS)]
    lines += ["Sleep and power", "---------------", "",
              "Asleep, the channel draws only leakage from vdda. The sleep bench of the extracted run holds "
              "lipwmfront asleep under lpw_control with the bench's 50 nA reference still sinking, first in "
              "the dark and then at 10 nA, and then wakes it for two conversions at 1 nA with the reference "
              "stopped in sleep and restarted with the wake. Ten conversions a second are one wake, reset and "
              "conversion each, asleep for the rest of the 100 ms. The channel bench gives the mean vdda "
              "current of a continuous cycle, reset included.", ""]
    lines += table(["figure"] + CORNERS, sleep_rows)
    lines += ["The analog energy of one conversion with its reset, in pJ, drawn from vdda while conversions "
              "follow one another; the controller's vddd is not counted. It comes from the two cycles of the channel bench (1 nA and 10 nA): while the "
              "channel integrates it draws a steady current, so the charge of a cycle is a line in its "
              "length, and the length grows as the trip charge (transfer, at 1 nA) over the current. A "
              "conversion after a wake adds the wake's charge, given above at 1 nA.", ""]
    lines += table(["I (nA)"] + CORNERS, energy_rows)

    # controller and the whole conversion from a wake
    wake_charge = 1e-12 * bench_figure(run, "sleep", "tt", "wake_charge_pc")
    wake_energies = energies_from_wake([energy for energy in energies["tt"]], ENERGY_CURRENTS,
                                       1e12 * supplies["tt"] * wake_charge,
                                       [current for current, _ in CONTROLLER_ENERGIES])
    leakage = bench_figure(run, "flow", "tt", "controller_leakage_nw")
    whole_rows = []
    for (current, name), analog in zip(CONTROLLER_ENERGIES, wake_energies):
        controller = bench_figure(run, "flow", "tt", name)
        whole_rows.append([number(1e9 * current, 3), number(analog, 3), number(controller, 3),
                           number(analog + controller, 3)])
    lines += ["Energy of a conversion from a wake at typical, in pJ: one wake, reset and conversion, the "
              "analog channel from vdda (tt) and lpw_control from vddd (typical library), as a patch that "
              "sleeps between readings spends it. The controller's figures come from the flow bench, which "
              "simulates the routed netlist of lpw_control with the model at tt on its trip input, from the "
              "rise of start to the fall of clk_req, and reads the activity into OpenSTA's report_power. "
              "The analog figures are the table above plus what the sleep bench's wake adds at 1 nA. "
              f"lpw_control leaks {number(leakage, 3)} nW at the typical library.", ""]
    lines += table(["I (nA)", "analog", "lpw_control", "sum"], whole_rows)
    analog_10sps = supplies["tt"] * bench_figure(run, "sleep", "tt", "power_10sps_na")
    controller_10sps = READINGS_PER_SECOND * 1e-3 * bench_figure(run, "flow", "tt", "controller_energy_pj") + leakage
    lines += [f"At {READINGS_PER_SECOND} readings a second at 1 nA the analog channel takes {number(analog_10sps, 3)} nW "
              f"from vdda and lpw_control {number(controller_10sps, 3)} nW from vddd, most of it the controller's "
              "leakage, which flows whether the clock runs or not.", ""]

    # bright light
    bright = [[corner] + [number(bench_figure(run, "bright", corner, name))
                          for name in ("overrange", "timeout", "code_bright")] for corner in CORNERS]
    lines += ["Over-range", "----------", "",
              "One conversion of lipwmfront with lpw_control at 2 uA (bright bench, extracted run):", ""]
    lines += table(["corner", "overrange", "timeout", "code"], bright)

    # layout
    lines += ["Layout", "------", "",
              ".. image:: lpw_core_layout.png", "",
              "lpw_core as drawn by layout/lpw_core.py (picture by layout/picture.py).", "",
              ".. image:: lpw_control_layout.png", "",
              "lpw_control after the stock OpenROAD flow (picture by flow/picture.py).", "", END]
    return lines


def conversion_energy_pj(cycles, charge, vdd, currents):
    """Analog energy of one conversion with its reset at each current, in pJ.

    cycles holds two (diode current in A, cycle length in s, mean vdda current in A) points of the
    channel bench. While the channel integrates it draws a steady current, so the charge of a cycle
    is a line in the cycle's length, and the length grows as the trip charge over the current.
    """
    if len(cycles) != 2:
        raise RunError("two channel cycles are needed")
    (light_a, length_a, mean_a), (light_b, length_b, mean_b) = cycles
    if min(light_a, light_b, length_a, length_b, mean_a, mean_b, charge, vdd) <= 0:
        raise RunError("cycle lengths, currents, the trip charge and vdd must be positive")
    if length_a == length_b:
        raise RunError("the two cycles have the same length")
    slope = (mean_b * length_b - mean_a * length_a) / (length_b - length_a)
    offset = mean_a * length_a - slope * length_a
    energies = []
    for current in currents:
        length = length_a + charge * (1 / current - 1 / light_a)
        energies.append(1e12 * vdd * (offset + slope * length))
    return energies


def energies_from_wake(cycle_energies, currents, wake_energy_1n, wanted):
    """Analog energy of a wake, reset and conversion at each wanted current, in pJ.

    cycle_energies are the continuous cycles at currents (which hold 1 nA and each wanted current),
    and wake_energy_1n is a wake, reset and conversion at 1 nA. The wake adds the same energy at
    every light, so each wanted current gets its cycle plus that difference at 1 nA.
    """
    if len(cycle_energies) != len(currents):
        raise RunError("one cycle energy a current is needed")
    by_current = dict(zip(currents, cycle_energies))
    if 1e-9 not in by_current or any(current not in by_current for current in wanted):
        raise RunError("the cycle energies miss 1 nA or a wanted current")
    added = wake_energy_1n - by_current[1e-9]
    if wake_energy_1n <= 0 or added < 0:
        raise RunError(f"a wake at 1 nA ({wake_energy_1n:.4g} pJ) must cost more than a cycle "
                       f"({by_current[1e-9]:.4g} pJ)")
    return [by_current[current] + added for current in wanted]


def conversion_shot_noise_uv(charge, capacitance):
    """Shot noise of the charge passed in one conversion, referred to pd: sqrt(q Q)/C, in uV."""
    if charge <= 0 or capacitance <= 0:
        raise ValueError("charge and capacitance must be positive")
    return 1e6 * math.sqrt(ELECTRON * charge) / capacitance


def replace_block(text, block):
    """text with the lines between the two markers replaced by block (markers included)."""
    lines = text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(BEGIN) > lines.index(END):
        raise RunError("the datasheet has no single generated block")
    return "\n".join(lines[:lines.index(BEGIN)] + block + lines[lines.index(END) + 1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, required=True, help="folder of a whole run (extracted)")
    parser.add_argument("--schematic", type=pathlib.Path, required=True, help="folder of the schematic run")
    parser.add_argument("--curve", type=pathlib.Path, required=True, help="the model's transfer-curve record")
    parser.add_argument("--histogram", type=pathlib.Path, required=True, help="the model's histogram record")
    parser.add_argument("--switch", type=pathlib.Path, required=True, help="folder of the switch_leakage run")
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/lipwmfront.toml"))
    parser.add_argument("--datasheet", type=pathlib.Path, default=pathlib.Path("doc/datasheet.rst"))
    args = parser.parse_args(argv)
    try:
        block = generated(args.run, args.schematic, args.curve, args.histogram, args.switch, args.config,
                          args.datasheet.parent)
        args.datasheet.write_text(replace_block(args.datasheet.read_text(), block))
    except (RunError, OSError, KeyError, StopIteration) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
