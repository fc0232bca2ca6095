from pathlib import Path

import pytest

import kit_files
from kit_files import KIT_ROOT, spoil

from medwell.checks import hand_res
from medwell.checks.hand_res import CompareError, check_model, compare, hand_kohm, read_parameter
from medwell.tech.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "hand_res"

# 8 x (2000 * 49.9408 / 0.271152 * 0.9950708 + 2 * 111.845) ohm, 8 x 50 um at tt 27 C
HAND_KOHM = 2934.145


def run_main(report, *extra):
    return hand_res.main(["--values", str(report), *extra])


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The three kit files the check reads, copied so that a test can spoil one."""
    files = (hand_res.MODEL_FILE, hand_res.RES_PARAMETERS, hand_res.FET_PARAMETERS)
    return kit_files.copy(tmp_path, monkeypatch, files)


# hand figure from the kit
def test_hand_figure_at_tt():
    hand, used = hand_kohm(KIT_ROOT, 8, 0.35, 50)
    assert hand == pytest.approx(HAND_KOHM, rel=1e-6)
    assert used["sheet_ohm_sq"] == 2000.0 and used["head_factor"] == 1.0
    assert used["head_ohm"] == pytest.approx(111.845, rel=1e-4)


def test_hand_figure_scales_with_units_and_length():
    eight, _ = hand_kohm(KIT_ROOT, 8, 0.35, 50)
    seven, _ = hand_kohm(KIT_ROOT, 7, 0.35, 50)
    assert seven / eight == pytest.approx(7 / 8)
    longer, _ = hand_kohm(KIT_ROOT, 8, 0.35, 100)
    # the body loses 0.0592 um of each length, so twice the length is a little over twice the body
    assert 2.0 < longer / eight < 2.002


def test_changed_model_equation_fails(kit_copy):
    spoil(kit_copy, hand_res.MODEL_FILE, "leff = {l-0.0592}", "leff = {l-0.0600}")
    with pytest.raises(CompareError, match="no longer holds 'leff"):
        check_model(kit_copy / hand_res.MODEL_FILE)


def test_changed_temperature_coefficient_fails(kit_copy):
    spoil(kit_copy, hand_res.MODEL_FILE, "tc1 = {-1.47e-3-5e-7*", "tc1 = {-1.2e-3-5e-7*")
    with pytest.raises(CompareError, match="no longer holds '.model resbody"):
        check_model(kit_copy / hand_res.MODEL_FILE)


def test_model_without_subcircuit_end_fails(kit_copy):
    spoil(kit_copy, hand_res.MODEL_FILE, ".ends sky130_fd_pr__res_xhigh_po\n", "\n")
    with pytest.raises(CompareError, match="no complete subcircuit"):
        check_model(kit_copy / hand_res.MODEL_FILE)


def test_garbled_sheet_resistance_fails(kit_copy):
    spoil(kit_copy, hand_res.RES_PARAMETERS, "res_xhigh_po_rs = {2000.0+", "res_xhigh_po_rs = {2OOO.0+")
    with pytest.raises(CompareError, match="sw_sky130_fd_pr__res_xhigh_po_rs"):
        read_parameter(kit_copy / hand_res.RES_PARAMETERS, hand_res.SHEET)


def test_missing_head_factor_fails(kit_copy):
    spoil(kit_copy, hand_res.RES_PARAMETERS, ".param sw_poly_head_res", "* .param sw_poly_head_res")
    with pytest.raises(CompareError, match="sets sw_poly_head_res 0 times"):
        read_parameter(kit_copy / hand_res.RES_PARAMETERS, hand_res.HEAD_FACTOR)


def test_corner_shift_is_added():
    assert read_parameter(CASES / "parameters_shifted.spice", hand_res.SHEET) == 2300.0


def test_twice_set_parameter_fails():
    with pytest.raises(CompareError, match="2 times"):
        read_parameter(CASES / "parameters_twice.spice", hand_res.SHEET)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        read_parameter(tmp_path / "parameters_res_nom.spice", hand_res.SHEET)


# band
@pytest.mark.parametrize("ratio, inside", [
    (0.981, True), (1.019, True), (1.0048, True),
    (0.979, False), (1.021, False), (7 / 8, False), (9 / 8, False), (2.0, False), (0.5, False),
])
def test_band(ratio, inside):
    assert compare(HAND_KOHM, HAND_KOHM * ratio) == (pytest.approx(ratio), inside)


# whole command on signoff's values table
@pytest.mark.parametrize("report", ["values_inside.csv", "values_edge_low.csv", "values_edge_high.csv"])
def test_command_passes_inside(report, capsys):
    assert run_main(CASES / report) == 0
    assert "hand_res: PASS" in capsys.readouterr().out


@pytest.mark.parametrize("report", [
    "values_past_low.csv", "values_past_high.csv", "values_missing_unit.csv", "values_double.csv",
    "values_half.csv",
])
def test_command_fails_outside(report, capsys):
    assert run_main(CASES / report) == 1
    assert "hand_res: FAIL r_end_kohm" in capsys.readouterr().out


@pytest.mark.parametrize("report", [
    "no_such_values.csv", "values_missing_row.csv", "values_schematic_only.csv", "values_garbled_value.csv",
    "values_wrong_unit.csv", "values_repeated.csv", "values_cut.csv",
])
def test_command_fails_bad_report(report, capsys):
    assert run_main(CASES / report) == 2
    assert "hand_res: ERROR" in capsys.readouterr().err


def test_command_reads_the_corner_asked_for(capsys):
    assert run_main(CASES / "values_inside.csv", "--corner", "ss_85") == 1


def test_command_fails_without_pdk_root(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert run_main(CASES / "values_inside.csv") == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_command_fails_on_changed_model(kit_copy):
    spoil(kit_copy, hand_res.MODEL_FILE, "rhead0 = {188.2/", "rhead0 = {180.0/")
    assert run_main(CASES / "values_inside.csv") == 2
