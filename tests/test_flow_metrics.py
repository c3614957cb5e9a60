import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import metrics  # noqa: E402
import power  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def run(tmp_path, corners="corners_fast_hold.rpt", report="6_report.json", route="5_2_route.json"):
    log_dir = tmp_path / "logs"
    log_dir.mkdir()
    if report:
        shutil.copy(CASES / report, log_dir / "6_report.json")
    if route:
        shutil.copy(CASES / route, log_dir / "5_2_route.json")
    return metrics.figures(log_dir, CASES / corners)


def test_figures_of_a_clean_run(tmp_path):
    result = run(tmp_path)
    assert result == {"setup_slack_ns": pytest.approx(30.8912),
                      "hold_slack_ns": pytest.approx(0.1244),
                      "route_violations": 0}


@pytest.mark.parametrize("corners", ["corners_slow_worse.rpt", "corners_fast_worse.rpt"])
def test_worst_corner_wins_in_either_order(tmp_path, corners):
    result = run(tmp_path, corners=corners)
    assert result["setup_slack_ns"] == pytest.approx(-0.35)
    assert result["hold_slack_ns"] == pytest.approx(0.062)


def test_final_report_wins_when_it_is_worse(tmp_path):
    result = run(tmp_path, corners="corners_slow_worse.rpt", report="report_worse.json")
    assert result["setup_slack_ns"] == pytest.approx(-1.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.04)


def test_routing_violations_are_counted(tmp_path):
    assert run(tmp_path, route="route_violations.json")["route_violations"] == 3


@pytest.mark.parametrize("case", [
    {"corners": "corners_no_fast_hold.rpt"},
    {"corners": "corners_garbled.rpt"},
    {"corners": "corners_no_path.rpt"},
    {"corners": "corners_typical.rpt"},
    {"corners": "missing.rpt"},
    {"report": "report_no_hold.json"},
    {"report": "report_garbled.json"},
    {"report": None},
    {"route": "route_no_count.json"},
    {"route": None},
])
def test_missing_or_garbled_input_fails(tmp_path, case):
    with pytest.raises(metrics.MetricsError):
        run(tmp_path, **case)


def test_command_prints_three_figures(tmp_path, capsys):
    log_dir = tmp_path / "logs"
    log_dir.mkdir()
    shutil.copy(CASES / "6_report.json", log_dir / "6_report.json")
    shutil.copy(CASES / "5_2_route.json", log_dir / "5_2_route.json")
    assert metrics.main(["metrics.py", str(log_dir), str(CASES / "corners_fast_hold.rpt")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 30.8912", "hold_slack_ns = 0.1244", "route_violations = 0"]


def test_command_fails_without_its_logs(tmp_path):
    assert metrics.main(["metrics.py", str(tmp_path / "none"), str(CASES / "corners_fast_hold.rpt")]) == 1


# Energy and leakage from the power runs
POWER_CASES = CASES / "power"


def power_run(tmp_path, light=None, name=None, case=None):
    """The known power folder, with one of its files replaced by a case or removed."""
    folder = tmp_path / "power"
    shutil.copytree(POWER_CASES, folder)
    if light:
        target = folder / light / name
        if case:
            shutil.copy(CASES / case, target)
        else:
            target.unlink()
    return folder


def test_energy_and_leakage_of_known_runs(tmp_path):
    result = power.figures(power_run(tmp_path))
    assert result == {
        "controller_energy_pj": pytest.approx(1000.0),
        "controller_leakage_nw": pytest.approx(50.0),
        "controller_window_us": pytest.approx(100.0),
        "controller_energy_100p_pj": pytest.approx(2000.0),
        "controller_window_100p_us": pytest.approx(1000.0),
        "controller_energy_10n_pj": pytest.approx(400.0),
        "controller_window_10n_us": pytest.approx(10.0),
    }


@pytest.mark.parametrize("scale, unit_ns", [("1ps", 1e-3), ("10 ps", 1e-2), ("1ns", 1.0), ("100us", 1e5)])
def test_vcd_span_follows_the_timescale(tmp_path, scale, unit_ns):
    vcd = tmp_path / "window.vcd"
    text = (POWER_CASES / "1n" / "window.vcd").read_text()
    vcd.write_text(text.replace("\t1ps\n", f"\t{scale}\n"))
    assert power.vcd_span_ns(vcd) == pytest.approx(100000000 * unit_ns)


def test_leakage_comes_from_the_1n_run(tmp_path):
    folder = power_run(tmp_path)
    for light in ("100p", "10n"):
        shutil.copy(POWER_CASES / "1n" / "sta.log", folder / light / "sta.log")
    shutil.copy(POWER_CASES / "10n" / "sta.log", folder / "1n" / "sta.log")
    assert power.figures(folder)["controller_leakage_nw"] == pytest.approx(70.0)


@pytest.mark.parametrize("light, name, case", [
    ("1n", "sta.log", "power_sta_no_annotation.log"),
    ("1n", "sta.log", "power_sta_unannotated.log"),
    ("10n", "sta.log", "power_sta_garbled_total.log"),
    ("1n", "sta.log", "power_sta_two_totals.log"),
    ("100p", "sta.log", "power_sta_no_total.log"),
    ("1n", "sta.log", "power_sta_total_mismatch.log"),
    ("1n", "sta.log", None),
    ("1n", "window.vcd", "power_vcd_no_timescale.vcd"),
    ("1n", "window.vcd", "power_vcd_one_stamp.vcd"),
    ("1n", "window.vcd", "power_vcd_backwards.vcd"),
    ("1n", "window.vcd", "power_vcd_garbled_stamp.vcd"),
    ("10n", "window.vcd", None),
    ("1n", "testbench.log", "power_testbench_died.log"),
    ("1n", "testbench.log", "power_testbench_other_window.log"),
    ("100p", "testbench.log", None),
])
def test_power_fails_on_missing_or_garbled_input(tmp_path, light, name, case):
    with pytest.raises(power.PowerError):
        power.figures(power_run(tmp_path, light, name, case))


def test_power_command_prints_its_figures(tmp_path, capsys):
    assert power.main(["power.py", str(power_run(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "controller_energy_pj = 1000.0",
        "controller_leakage_nw = 50.0",
        "controller_window_us = 100.0",
        "controller_energy_100p_pj = 2000.0",
        "controller_window_100p_us = 1000.0",
        "controller_energy_10n_pj = 400.0",
        "controller_window_10n_us = 10.0",
    ]


def test_power_command_fails_without_its_runs(tmp_path):
    assert power.main(["power.py", str(tmp_path / "none")]) == 1
