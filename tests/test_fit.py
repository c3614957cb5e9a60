import pathlib
import re
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fit"
RUNS = ("levels", "block_100p", "block_316p", "block_3n16", "block_31n6")

# the curve behind tests/cases/fit/known
CHARGE_FC = 120.0
T0_NS = 300.0
K_NS = 50.0


def run_dir(tmp_path, case="known", replace=None):
    root = tmp_path / "runs"
    for name in RUNS:
        folder = root / name
        folder.mkdir(parents=True)
        shutil.copy(CASES / case / f"{name}.log", folder / "run.log")
    for name, (old, new) in (replace or {}).items():
        log = root / name / "run.log"
        text = log.read_text()
        assert old in text
        log.write_text(text.replace(old, new))
    return root


def scale(root, name, figure, factor):
    log = root / name / "run.log"
    values = fit.read_figures(log, (figure,))
    text = re.sub(rf"^{figure} = .*$", f"{figure} = {values[figure] * factor:.10e}",
                  log.read_text(), flags=re.M)
    log.write_text(text)


def scale_ramp(root, name, factor):
    """The time to the trip level scaled, the time to the trip moved with it."""
    log = root / name / "run.log"
    values = fit.read_figures(log, fit.CONVERSION_NAMES)
    scale(root, name, "cross_s", factor)
    shift = values["cross_s"] * (factor - 1)
    text = re.sub(r"^delta_t_s = .*$", f"delta_t_s = {values['delta_t_s'] + shift:.10e}",
                  log.read_text(), flags=re.M)
    log.write_text(text)


def set_delays(root, delays_ns):
    """Each block run's delay replaced, its time to the trip moved with it."""
    for name, delay_ns in zip(fit.CONVERSION_RUNS, delays_ns):
        log = root / name / "run.log"
        values = fit.read_figures(log, fit.CONVERSION_NAMES)
        text = log.read_text()
        text = text.replace(f"delay_s = {values['delay_s']:.10e}", f"delay_s = {1e-9 * delay_ns:.10e}")
        text = text.replace(f"delta_t_s = {values['delta_t_s']:.10e}",
                            f"delta_t_s = {values['cross_s'] + 1e-9 * delay_ns:.10e}")
        log.write_text(text)


def fitted(root):
    levels = fit.read_figures(root / "levels" / "run.log", fit.LEVELS_NAMES)
    runs = [fit.read_figures(root / name / "run.log", fit.CONVERSION_NAMES)
            for name in fit.CONVERSION_RUNS]
    return fit.fit(levels, runs)


def test_known_curve_recovered(tmp_path):
    parameters, checks = fitted(run_dir(tmp_path))
    assert parameters["trip_charge_fc"] == pytest.approx(CHARGE_FC, rel=1e-7)
    assert parameters["t0_ns"] == pytest.approx(T0_NS, abs=1e-3)
    assert parameters["k_ns"] == pytest.approx(K_NS, abs=1e-3)
    assert parameters["leak_pa"] == pytest.approx(2.0)
    assert parameters["leak_ramp_pa"] == pytest.approx(0.5)
    assert parameters["swing_mv"] == pytest.approx(120.0)
    assert parameters["noise_uv"] == pytest.approx(80.0)
    assert parameters["i_rst_na"] == pytest.approx(1700.0)
    assert checks["pd_trip_mv"] == pytest.approx(250.0)
    assert checks["charge_spread_pct"] < 1e-6
    assert checks["delay_residual_ns"] < 1e-3
    assert checks["k_free_ns"] == pytest.approx(K_NS, abs=1e-3)
    assert checks["delay_100p_ns"] == pytest.approx(T0_NS + K_NS * 10 ** 0.5, abs=1e-3)
    assert checks["delay_31n6_ns"] == pytest.approx(T0_NS + K_NS / 31.6 ** 0.5, abs=1e-3)
    assert checks["noise_band_khz"] == pytest.approx(360.0)
    assert checks["integration_noise_uv"] == pytest.approx(64.0)
    assert checks["reset_noise_uv"] == pytest.approx(48.0)


def test_corner_file_written_and_figures_printed(tmp_path, capsys):
    root = run_dir(tmp_path)
    corner = tmp_path / "tt.params"
    assert fit.main([str(root), str(corner), "--title", "made at tt"]) == 0
    lines = corner.read_text().splitlines()
    assert lines[0] == "# made at tt"
    values = dict(line.split() for line in lines if not line.startswith("#"))
    assert set(values) == {"swing_mv", "trip_charge_fc", "t0_ns", "k_ns", "leak_pa",
                           "leak_ramp_pa", "noise_uv", "i_rst_na"}
    assert float(values["t0_ns"]) == pytest.approx(T0_NS, abs=1e-3)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trip_charge_fc"]) == pytest.approx(CHARGE_FC, rel=1e-6)
    assert float(printed["k_ns"]) == pytest.approx(K_NS, abs=1e-3)
    assert float(printed["delay_residual_ns"]) < 1e-3


def test_level_alone(tmp_path, capsys):
    assert fit.main([str(run_dir(tmp_path)), "--level"]) == 0
    assert float(capsys.readouterr().out) == pytest.approx(0.25)


@pytest.mark.parametrize("old, new", [
    ("leak_ramp_a = 5.0", "leak_ramp_a = -5.0"),
    ("leak_ramp_a = 5.0000000000e-13", "leak_ramp_a = 2.0000000000e-12"),
])
def test_the_ramp_leakage_and_its_sign_count(tmp_path, old, new):
    # the curve was made with 0.5 pA into pd over the ramp; any other value spreads the charges
    parameters, checks = fitted(run_dir(tmp_path, replace={"levels": (old, new)}))
    assert checks["charge_spread_pct"] > 0.2
    assert parameters["trip_charge_fc"] != pytest.approx(CHARGE_FC, rel=1e-3)


@pytest.mark.parametrize("name", ["block_100p", "block_316p", "block_3n16", "block_31n6"])
@pytest.mark.parametrize("figure, factor", [("cross_s", 2.0), ("cross_s", 0.5), ("current_a", 2.0)])
def test_factor_of_two_in_one_run_caught(tmp_path, name, figure, factor):
    root = run_dir(tmp_path)
    if figure == "cross_s":
        scale_ramp(root, name, factor)
    else:
        scale(root, name, figure, factor)
    with pytest.raises(fit.FitError, match="differ by more than"):
        fitted(root)


INVERSE_ROOTS = [1 / (current / 1e-9) ** 0.5 for current in (100e-12, 316e-12, 3.16e-9, 31.6e-9)]


def test_factor_of_two_in_delays_moves_the_fit(tmp_path):
    root = run_dir(tmp_path)
    set_delays(root, [2 * (T0_NS + K_NS * x) for x in INVERSE_ROOTS])
    parameters, _ = fitted(root)
    assert parameters["t0_ns"] == pytest.approx(2 * T0_NS, abs=1e-2)
    assert parameters["k_ns"] == pytest.approx(2 * K_NS, abs=1e-2)


@pytest.mark.parametrize("delays_ns, worst_ns", [
    ((300.0, 350.0, 500.0, 480.0), 107.5),
    ((350.0, 300.0, 480.0, 500.0), 107.5),
])
def test_delays_rising_with_light_fit_with_k_at_zero(tmp_path, delays_ns, worst_ns):
    # a negative slope is not refused: the fit keeps k at its bound and t0 at the mean delay
    root = run_dir(tmp_path)
    set_delays(root, delays_ns)
    parameters, checks = fitted(root)
    assert parameters["k_ns"] == 0.0
    assert parameters["t0_ns"] == pytest.approx(407.5, abs=1e-3)
    assert checks["k_free_ns"] < -10.0
    assert checks["delay_residual_ns"] == pytest.approx(worst_ns, abs=1e-3)


def test_negative_intercept_fit_through_zero(tmp_path):
    root = run_dir(tmp_path)
    set_delays(root, [-10.0 + 100.0 * x for x in INVERSE_ROOTS])
    parameters, checks = fitted(root)
    slope = 100.0 - 10.0 * sum(INVERSE_ROOTS) / sum(x * x for x in INVERSE_ROOTS)
    assert parameters["t0_ns"] == 0.0
    assert parameters["k_ns"] == pytest.approx(slope, abs=1e-3)
    assert checks["k_free_ns"] == pytest.approx(100.0, abs=1e-3)


def test_delay_that_disagrees_with_the_times_rejected(tmp_path):
    root = run_dir(tmp_path, replace={"block_3n16": ("delay_s = 3.28", "delay_s = 3.48")})
    with pytest.raises(fit.FitError, match="disagrees"):
        fitted(root)


def test_noise_parts_that_do_not_add_up_rejected(tmp_path):
    root = run_dir(tmp_path, replace={"levels": ("reset_noise_v = 4.8", "reset_noise_v = 9.6")})
    with pytest.raises(fit.FitError, match="rms of the integration and the reset noise"):
        fitted(root)


def test_trip_before_the_level_rejected(tmp_path):
    root = run_dir(tmp_path, replace={"block_316p": ("delta_t_s = 3.807", "delta_t_s = 3.707")})
    with pytest.raises(fit.FitError, match="trips before pd reaches"):
        fitted(root)


def test_compared_currents_refused(tmp_path):
    root = run_dir(tmp_path, replace={"block_3n16": ("current_a = 3.16", "current_a = 1.00")})
    with pytest.raises(fit.FitError, match="must not use"):
        fitted(root)


@pytest.mark.parametrize("name", RUNS)
def test_missing_run_rejected(tmp_path, capsys, name):
    root = run_dir(tmp_path)
    (root / name / "run.log").unlink()
    assert fit.main([str(root), str(tmp_path / "tt.params")]) == 1
    assert f"{name}/run.log: missing" in capsys.readouterr().err
    assert not (tmp_path / "tt.params").exists()


@pytest.mark.parametrize("name, old, new, message", [
    ("block_316p", "cross_s = 3.8034865293e-04", "cross_s = 3.80348x5293e-04", "not a number"),
    ("block_100p", "pd_reset_v = 3.7020000000e-01\n", "", "no value for pd_reset_v"),
    ("levels", "noise_v = 8.0000000000e-05", "noise_v = nan", "noise_v is nan"),
    ("block_3n16", "current_a = 3.1600000000e-09\n",
     "current_a = 3.1600000000e-09\ncurrent_a = 3.1600000000e-09\n", "printed twice"),
    ("block_31n6", "delay_s = 3.0889460084e-07\n", "", "no value for delay_s"),
    ("block_100p", "delay_s = 4.5811388301e-07", "delay_s = inf", "delay_s is inf"),
    ("levels", "noise_band_hz = 3.6000000000e+05", "noise_band_hz = 3.6e+05Hz", "not a number"),
])
def test_garbled_run_rejected(tmp_path, capsys, name, old, new, message):
    root = run_dir(tmp_path, replace={name: (old, new)})
    assert fit.main([str(root), str(tmp_path / "tt.params")]) == 1
    assert message in capsys.readouterr().err
