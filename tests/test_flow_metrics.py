import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import metrics  # noqa: E402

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
