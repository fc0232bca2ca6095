from pathlib import Path

import pytest

from medwell.checks import hand_mim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mim"


def run(report, capsys):
    status = hand_mim.main(["--values", str(CASES / report)])
    return status, capsys.readouterr()


# band
@pytest.mark.parametrize("report", ["values_inside.csv", "values_edge_inside.csv", "values_edge_inside_other.csv"])
def test_inside_passes(report, capsys):
    status, output = run(report, capsys)
    assert status == 0, output.out + output.err
    assert "hand_mim: PASS" in output.out


@pytest.mark.parametrize("report, figure", [
    ("values_ca_below.csv", "mim_ca_pF"),
    ("values_ca_above.csv", "mim_ca_pF"),
    ("values_cb_below.csv", "mim_cb_pF"),
    ("values_cb_above.csv", "mim_cb_pF"),
    ("values_ratio_below.csv", "mim_ratio_ratio"),
    ("values_ratio_above.csv", "mim_ratio_ratio"),
    ("values_ca_double.csv", "mim_ca_pF"),
    ("values_ca_half.csv", "mim_ca_pF"),
    ("values_cb_double.csv", "mim_cb_pF"),
    ("values_cb_half.csv", "mim_cb_pF"),
])
def test_outside_fails(report, figure, capsys):
    status, output = run(report, capsys)
    assert status == 1
    assert f"hand_mim: FAIL {figure}" in output.out


def test_swapped_groups_fail(capsys):
    status, output = run("values_swapped.csv", capsys)
    assert status == 1
    assert "FAIL mim_ca_pF, mim_cb_pF, mim_ratio_ratio" in output.out


# unreadable values
@pytest.mark.parametrize("report", [
    "no_such_values.csv",
    "values_missing_row.csv",
    "values_text_value.csv",
    "values_wrong_unit.csv",
    "values_schematic_only.csv",
    "values_repeated.csv",
    "values_garbled.csv",
])
def test_bad_values_fail(report, capsys):
    status, output = run(report, capsys)
    assert status == 2
    assert "hand_mim: ERROR" in output.err
    assert "PASS" not in output.out


# unreadable kit; the reader's own cases are in tests/test_kit.py
def test_missing_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, output = run("values_inside.csv", capsys)
    assert status == 2
    assert "PDK_ROOT" in output.err
