import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_values_land_under_row_and_corner():
    values = datasheet.read_values(CASES / "values.csv")
    assert values[("trip_charge", "tt")] == (121.1, "fC", "schematic")
    assert values[("linearity", "ss_1p08v_0c")][0] == 2.74
    assert values[("linearity", "ff_1p32v_70c")][0] == 2.533
    assert values[("swing_match", "tt")][0] == 0.00705


@pytest.mark.parametrize("where, corner", [
    ("tt", "tt"),
    ("tt temp=70.0", "tt"),
    ("ff_1p32v_70c, sigma/mean of 40 samples", "ff_1p32v_70c"),
])
def test_corner_of_where(where, corner):
    assert datasheet.corner_of(where) == corner


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.RunError, match="not a number"):
        datasheet.read_values(CASES / "values_garbled.csv")
    with pytest.raises(datasheet.RunError, match="no values.csv"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(datasheet.RunError, match="not a values.csv"):
        datasheet.read_values(tmp_path / "other.csv")


def test_worst_corner_either_order():
    assert datasheet.worst_corner({"tt": 127.5, "ff_1p32v_70c": 156.2}) == "ff_1p32v_70c"
    assert datasheet.worst_corner({"ff_1p32v_70c": 156.2, "tt": 127.5}) == "ff_1p32v_70c"
    assert datasheet.worst_corner({"tt": 93.6, "ss_1p08v_0c": 81.6}, higher_is_worse=False) == "ss_1p08v_0c"
    assert datasheet.worst_corner({"ss_1p08v_0c": 81.6, "tt": 93.6}, higher_is_worse=False) == "ss_1p08v_0c"


def test_dark_current_shot_noise():
    # 1 pA on 1.1 pF from 1 Hz: sqrt(q I / (2 pi^2 C^2)) = 82 uV; 41.5 pA at 70 C gives 528 uV
    assert datasheet.shot_noise_uv(1e-12, 1.1e-12) == pytest.approx(82.0, rel=0.01)
    assert datasheet.dark_current(70) == pytest.approx(41.5e-12, rel=0.01)
    assert datasheet.shot_noise_uv(datasheet.dark_current(70), 1.1e-12) == pytest.approx(528, rel=0.01)
    # four times the current, twice the noise; twice the capacitance, half of it
    assert datasheet.shot_noise_uv(4e-12, 1.1e-12) == pytest.approx(2 * 82.0, rel=0.01)
    assert datasheet.shot_noise_uv(1e-12, 2.2e-12) == pytest.approx(41.0, rel=0.01)
    with pytest.raises(ValueError):
        datasheet.shot_noise_uv(1e-12, 0)


def test_spectrum_read_and_rejected():
    frequencies, densities = datasheet.read_spectrum(CASES / "spectrum.txt")
    assert frequencies[0] == 1.0 and densities[0] == 2.8e-05
    assert len(frequencies) == 3
    with pytest.raises(datasheet.RunError, match="not two numbers"):
        datasheet.read_spectrum(CASES / "spectrum_garbled.txt")
    with pytest.raises(datasheet.RunError, match="no spectrum"):
        datasheet.read_spectrum(CASES / "missing.txt")


def test_conversion_shot_noise():
    # 120 fC on 1.1 pF: sqrt(q Q) = 1.387e-16 C, 126 uV; four times the charge, twice the noise
    assert datasheet.conversion_shot_noise_uv(120e-15, 1.1e-12) == pytest.approx(126.1, rel=0.01)
    assert datasheet.conversion_shot_noise_uv(480e-15, 1.1e-12) == pytest.approx(252.2, rel=0.01)
    with pytest.raises(ValueError):
        datasheet.conversion_shot_noise_uv(-1e-15, 1.1e-12)


def test_curve_read_and_rejected():
    curve = datasheet.read_curve(CASES / "curve.csv")
    assert curve["tt"] == [(1e-11, 120.5, False), (1e-9, 121.0, True)]
    assert curve["ff_1p32v_70c"] == [(1e-9, 130.0, True)]
    with pytest.raises(datasheet.RunError, match="corners"):
        datasheet.read_curve(CASES / "curve_one_corner.csv")
    with pytest.raises(datasheet.RunError, match="no transfer-curve record"):
        datasheet.read_curve(CASES / "missing.csv")


def test_block_replaced_and_rest_kept():
    text = "head\n" + datasheet.BEGIN + "\nold\n" + datasheet.END + "\ntail\n"
    assert datasheet.replace_block(text, [datasheet.BEGIN, "new", datasheet.END]) == \
        "head\n" + datasheet.BEGIN + "\nnew\n" + datasheet.END + "\ntail\n"
    with pytest.raises(datasheet.RunError, match="no single generated block"):
        datasheet.replace_block("head\ntail\n", ["new"])


def test_commit_must_be_recorded(tmp_path):
    with pytest.raises(datasheet.RunError, match="no commit"):
        datasheet.run_commit(tmp_path)
    (tmp_path / "run_commit").write_text("015cfb1\nwith uncommitted changes\n")
    assert datasheet.run_commit(tmp_path) == "015cfb1 with uncommitted changes"


def test_codes_read_and_rejected(tmp_path):
    codes = datasheet.read_codes(CASES / "codes.csv")
    assert codes == [968, 970, 969, 969]
    mean, sigma = datasheet.mean_and_sigma(codes)
    assert mean == 969.0
    assert sigma == pytest.approx((2 / 3) ** 0.5)
    (tmp_path / "garbled.csv").write_text("corner,conversion,code\ntt,1,96x\ntt,2,970\n")
    with pytest.raises(datasheet.RunError, match="not a whole number"):
        datasheet.read_codes(tmp_path / "garbled.csv")
    with pytest.raises(datasheet.RunError, match="no histogram record"):
        datasheet.read_codes(tmp_path / "missing.csv")


def test_bench_figure_from_either_log(tmp_path):
    deck = tmp_path / "spec" / "noise" / "tt"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("total_uv = 1.275e+02\n")
    command = tmp_path / "spec" / "model" / "ss_1p08v_0c"
    command.mkdir(parents=True)
    (command / "command.log").write_text("time_error_pct = 0.19\ncode_error_counts = 0\n")
    assert datasheet.bench_figure(tmp_path, "noise", "tt", "total_uv") == 127.5
    assert datasheet.bench_figure(tmp_path, "model", "ss_1p08v_0c", "time_error_pct") == 0.19
    with pytest.raises(datasheet.RunError, match="no run log"):
        datasheet.bench_figure(tmp_path, "model", "tt", "time_error_pct")


def test_figure_of_another_plot(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("const.integration_uv = 7.38e+01\nnoise4.total_uv = 1.2754e+02\nphase_margin_deg = 9.36e+01\n")
    assert datasheet.named(log, "total_uv") == 127.54
    assert datasheet.named(log, "integration_uv") == 73.8
    assert datasheet.named(log, "phase_margin_deg") == 93.6


def test_reachable_starts_at_the_dark_current():
    points = [(10e-12, 160.0, False), (41.5e-12, 139.0, True), (1e-9, 135.0, True)]
    assert datasheet.reachable(points, 70) == points[1:]
    assert datasheet.reachable(points, 27) == points
    assert datasheet.reachable(points, 0) == points


# a channel that draws 10 pC a reset and 150 nA while it integrates, with a 16 us reset and 120 fC to trip
def synthetic_cycle(light):
    length = 16e-6 + 120e-15 / light
    return (light, length, (10e-12 + 150e-9 * length) / length)


def test_conversion_energy_known_answer_either_order():
    cycles = [synthetic_cycle(1e-9), synthetic_cycle(10e-9)]
    # at 100 pA: 16 us + 1.2 ms, 10 pC + 182.4 pC, times 1.2 V
    expected = [1.2 * 192.4, 1.2 * (10 + 150e-9 * (16e-6 + 120e-15 / 1e-9) * 1e12)]
    for order in (cycles, cycles[::-1]):
        energies = datasheet.conversion_energy_pj(order, 120e-15, 1.2, [100e-12, 1e-9])
        assert energies == pytest.approx(expected, rel=1e-6)
    # twice the supply, twice the energy
    assert datasheet.conversion_energy_pj(cycles, 120e-15, 2.4, [100e-12])[0] == pytest.approx(2 * expected[0])


def test_conversion_energy_rejects_bad_cycles():
    cycle = synthetic_cycle(1e-9)
    with pytest.raises(datasheet.RunError, match="two channel cycles"):
        datasheet.conversion_energy_pj([cycle], 120e-15, 1.2, [1e-9])
    with pytest.raises(datasheet.RunError, match="same length"):
        datasheet.conversion_energy_pj([cycle, cycle], 120e-15, 1.2, [1e-9])
    with pytest.raises(datasheet.RunError, match="positive"):
        datasheet.conversion_energy_pj([cycle, (10e-9, -1e-6, 5e-7)], 120e-15, 1.2, [1e-9])


def test_energy_from_wake_adds_the_wake_once():
    currents = [100e-12, 1e-9, 10e-9]
    energies = datasheet.energies_from_wake([900.0, 200.0, 120.0], currents, 260.0, [10e-9, 100e-12])
    assert energies == pytest.approx([180.0, 960.0])


def test_energy_from_wake_rejects_bad_input():
    currents = [100e-12, 1e-9]
    with pytest.raises(datasheet.RunError):
        datasheet.energies_from_wake([900.0, 200.0], currents, 150.0, [1e-9])
    with pytest.raises(datasheet.RunError):
        datasheet.energies_from_wake([900.0, 200.0], currents, 260.0, [10e-9])
    with pytest.raises(datasheet.RunError):
        datasheet.energies_from_wake([900.0], currents, 260.0, [1e-9])
