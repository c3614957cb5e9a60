import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import net_caps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "net_caps"


def test_each_capacitor_counts_on_both_nets():
    totals = net_caps.net_caps(CASES / "core.spice")
    assert totals["pd"] == pytest.approx(2.45)
    assert totals["vc"] == pytest.approx(3.5)
    assert totals["pd_gate"] == pytest.approx(0.82)
    assert totals["vss"] == pytest.approx(1.27)
    assert "X0" not in totals and "vdda" in totals


def test_nets_print_in_the_order_asked(capsys):
    assert net_caps.main([str(CASES / "core.spice"), "vc", "pd"]) == 0
    assert capsys.readouterr().out == "vc_ff = 3.500\npd_ff = 2.450\n"
    assert net_caps.main([str(CASES / "core.spice"), "pd", "vc"]) == 0
    assert capsys.readouterr().out == "pd_ff = 2.450\nvc_ff = 3.500\n"


def test_garbled_missing_or_empty_input_fails(tmp_path, capsys):
    assert net_caps.main([str(CASES / "garbled.spice"), "pd"]) == 1
    assert "not a number" in capsys.readouterr().err
    assert net_caps.main([str(tmp_path / "none.spice"), "pd"]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert net_caps.main([str(empty), "pd"]) == 1
    assert net_caps.main([str(CASES / "core.spice"), "bst"]) == 1
    assert "no capacitor on bst" in capsys.readouterr().err
