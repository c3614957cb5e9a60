import pathlib
import shutil
import statistics
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
LIMITS = ROOT / "signoff" / "lipwmfront.limits.toml"


def put(run_dir, bench, point, case, run="corner"):
    folder = run_dir / bench / point / run
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "run.log")


def run_dir(tmp_path, missed=(), swings=None):
    root = tmp_path / "run"
    root.mkdir(parents=True)
    (root / "commit").write_text("abc1234\n")
    for crossing, _ in crossings.CROSSINGS:
        suffix = "_missed" if crossing in missed else ""
        put(root, "transfer", crossing, f"transfer{suffix}.log")
        put(root, "reset_loop", crossing, f"reset_loop{suffix}.log")
    for corner in crossings.SWING_CORNERS:
        for sample, swing in enumerate(swings or [120.0 + k % 4 for k in range(40)], start=1):
            folder = root / "swing" / corner / f"sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"swing_mv = {swing:.10e}\n")
    return root


def table(root, netlist="extracted"):
    return crossings.table(root, LIMITS, netlist)


def test_last_value_of_a_figure_wins():
    values = crossings.figures(CASES / "transfer.log")
    assert values["charge_1n_fc"] == pytest.approx(126.7087)
    assert values["pd_leak_pa"] == pytest.approx(-9.902829917e-03)
    assert values["t0"] == pytest.approx(5.7501e-05)


def test_met_crossings_and_swing_spread(tmp_path):
    swings = [119.0, 121.0] * 20
    text = table(run_dir(tmp_path, swings=swings))
    assert "abc1234" in text and "extracted netlist" in text
    assert "     - 126.7\n     - 2.594\n     - 277.8\n     - -0.009903\n     - 83.9\n     - none" in text
    spread = statistics.stdev(swings) / statistics.mean(swings)
    assert f"     - {spread:.4g}\n     - 119\n     - 121\n     - none" in text
    assert spread == pytest.approx(0.00844, rel=1e-2)


def test_misses_of_a_max_and_of_a_min_in_either_crossing(tmp_path):
    text = table(run_dir(tmp_path, missed=("ss_1p32v_0c",)))
    first = text.split("ss at 1.32 V")[1].split("   * -")[0]
    assert "error_pct 5.5, above linearity's 5" in first
    assert "charge_1n_fc 165, above trip_charge's 160" in first
    assert "phase_margin_deg 55, below reset_stability's 60" in first
    assert text.count("below reset_stability") == 1

    text = table(run_dir(tmp_path / "other", missed=("tt_70c",)))
    last = text.split("tt at 1.2 V and 70 C")[1].split("Swing")[0]
    assert "below reset_stability's 60" in last
    assert text.count("below reset_stability") == 1


def test_swing_spread_over_the_limit_is_a_miss(tmp_path):
    text = table(run_dir(tmp_path, swings=[100.0, 140.0] * 20))
    assert "above swing_match's 0.02" in text


def test_garbled_figure_fails(tmp_path):
    root = run_dir(tmp_path)
    shutil.copy(CASES / "garbled.log", root / "transfer" / "tt_70c" / "corner" / "run.log")
    with pytest.raises(crossings.RunError, match="not a number"):
        table(root)


def test_missing_run_or_figure_or_sample_fails(tmp_path):
    root = run_dir(tmp_path)
    (root / "reset_loop" / "ff_1p32v_0c" / "corner" / "run.log").unlink()
    with pytest.raises(crossings.RunError, match="0 run logs"):
        table(root)

    root = run_dir(tmp_path / "b")
    (root / "reset_loop" / "ff_1p32v_0c" / "corner" / "run.log").write_text("unity_hz = 1e6\n")
    with pytest.raises(crossings.RunError, match="no figure phase_margin_deg"):
        table(root)

    root = run_dir(tmp_path / "c")
    shutil.rmtree(root / "swing" / "ff_1p32v_70c" / "sample_7")
    with pytest.raises(crossings.RunError, match="39 samples"):
        table(root)


def test_command_line_fails_without_a_commit(tmp_path, capsys):
    root = run_dir(tmp_path)
    (root / "commit").unlink()
    assert crossings.main([str(root), str(LIMITS), "schematic"]) == 1
    assert "no commit" in capsys.readouterr().err
