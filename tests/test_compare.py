import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import compare  # noqa: E402

CASES = ROOT / "tests" / "cases" / "compare"


def logs(tmp_path, channel_10n="channel_10n.log", channel_1n="channel_1n.log",
         model_10n="model_10n.log", model_1n="model_1n.log"):
    names = []
    for role, case in (("channel_10n", channel_10n), ("channel_1n", channel_1n),
                       ("model_10n", model_10n), ("model_1n", model_1n)):
        path = tmp_path / f"{role}.log"
        shutil.copy(CASES / case, path)
        names.append(path)
    return names


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_channel_codes(path, first, second):
    edit(path, "code_1 = 1.0100000000e+02", f"code_1 = {first:.10e}")
    edit(path, "code_2 = 1.0300000000e+02", f"code_2 = {second:.10e}")


def set_model_codes(path, first, second):
    edit(path, "conversion 1 code 101 ", f"conversion 1 code {first} ")
    edit(path, "conversion 2 code 101 ", f"conversion 2 code {second} ")


def figures(capsys, paths):
    assert compare.main([str(path) for path in paths]) == 0
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line), out


def test_known_codes_and_time(tmp_path, capsys):
    values, _ = figures(capsys, logs(tmp_path))
    assert int(values["code_error_counts"]) == 2
    assert float(values["time_error_pct"]) == pytest.approx(100 * (1 - 120.0 / 121.0), rel=1e-6)
    assert float(values["channel_time_1n_us"]) == pytest.approx(121.0)
    assert float(values["model_time_1n_us"]) == pytest.approx(120.0)
    assert int(values["channel_code_10n_second"]) == 103


@pytest.mark.parametrize("channel, model, worst", [
    ((101, 103), (101, 101), 2),
    ((103, 101), (101, 101), 2),
    ((104, 103), (101, 102), 3),
    ((103, 104), (102, 101), 3),
    ((101, 103), (103, 101), 2),
])
def test_worse_code_in_either_conversion(tmp_path, capsys, channel, model, worst):
    paths = logs(tmp_path)
    set_channel_codes(paths[0], *channel)
    set_model_codes(paths[2], *model)
    values, _ = figures(capsys, paths)
    assert int(values["code_error_counts"]) == worst


def test_model_slower_than_channel_counts_too(tmp_path, capsys):
    paths = logs(tmp_path)
    edit(paths[3], "delta_t_ns 120000.000000", "delta_t_ns 122000.000000")
    values, _ = figures(capsys, paths)
    assert float(values["time_error_pct"]) == pytest.approx(100 * (122.0 / 121.0 - 1), rel=1e-6)


def test_unfinished_channel_gives_lower_bounds(tmp_path, capsys):
    paths = logs(tmp_path, channel_10n="channel_10n_unfinished.log",
                 channel_1n="channel_1n_unfinished.log")
    values, out = figures(capsys, paths)
    assert int(values["code_error_counts"]) == int((85.0 - 45.12765) * 8) - 101
    assert float(values["time_error_pct"]) == pytest.approx(100 * (1 - 120.0 / (355.0 - 153.877)),
                                                            rel=1e-6)
    assert out.count("lower bound") == 2


def test_run_too_short_to_tell_fails(tmp_path, capsys):
    paths = logs(tmp_path, channel_10n="channel_10n_unfinished.log")
    edit(paths[0], "stop_s = 8.5000000000e-05", "stop_s = 5.0000000000e-05")
    assert compare.main([str(path) for path in paths]) == 1
    assert "too short" in capsys.readouterr().err


@pytest.mark.parametrize("role, old, new, message", [
    (2, "conversion 2 code 101 timeout 0", "conversion 2 code 1O1 timeout 0", "cannot read"),
    (3, "model bench done\n", "", "did not finish two conversions"),
    (3, "trips 2", "trips 1", "did not trip"),
    (1, "trip_2 = 2.7487700000e-04", "trip_2 = 2.74877O0000e-04", "not a number"),
    (0, "valid_1 = 2.9127650000e-05\n", "", "no value for valid_1"),
])
def test_garbled_log_fails(tmp_path, capsys, role, old, new, message):
    paths = logs(tmp_path)
    edit(paths[role], old, new)
    assert compare.main([str(path) for path in paths]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("role", range(4))
def test_missing_log_fails(tmp_path, capsys, role):
    paths = logs(tmp_path)
    paths[role].unlink()
    assert compare.main([str(path) for path in paths]) == 1
    assert "missing" in capsys.readouterr().err
