import os
from pathlib import Path

import pytest

from medwell.checks import hand_pnp
from medwell.checks.hand_pnp import MODEL_FILE, CompareError, hand_dvbe_mv, read_ideality
from medwell.tech.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pnp"
MODEL = CASES / "model.spice"


def run(values, model=MODEL):
    return hand_pnp.main(["--values", str(CASES / values), "--model", str(model)])


# model card
def test_reads_nf_of_the_card():
    assert read_ideality(MODEL) == 1.028


def test_reads_nf_of_the_kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert read_ideality(root / MODEL_FILE) == pytest.approx(1.028)


@pytest.mark.parametrize("model", [
    "model_no_nf.spice", "model_two_nf.spice", "model_garbled_nf.spice", "model_other_device.spice",
    "no_such_model.spice",
])
def test_bad_model_fails(model):
    with pytest.raises((CompareError, KitError)):
        read_ideality(CASES / model)
    assert run("values_inside.csv", CASES / model) == 2


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert hand_pnp.main(["--values", str(CASES / "values_inside.csv")]) == 2


# hand figure
def test_hand_figure_at_27c():
    assert hand_dvbe_mv(1.0) == pytest.approx(53.785, abs=1e-3)
    assert hand_dvbe_mv(1.028) == pytest.approx(55.2906, abs=1e-3)


# band
@pytest.mark.parametrize("values", ["values_inside.csv", "values_edge_low.csv", "values_edge_high.csv"])
def test_inside_band_passes(values, capsys):
    assert run(values) == 0
    assert "hand_pnp: PASS" in capsys.readouterr().out


@pytest.mark.parametrize("values", [
    "values_past_low.csv", "values_past_high.csv", "values_ln4.csv", "values_ln16.csv",
])
def test_outside_band_fails(values, capsys):
    assert run(values) == 1
    assert "hand_pnp: FAIL" in capsys.readouterr().out


# values table
@pytest.mark.parametrize("values", [
    "values_swapped.csv", "values_missing_row.csv", "values_schematic_only.csv", "values_wrong_unit.csv",
    "values_repeated.csv", "values_text_value.csv", "values_garbled.csv", "no_such_values.csv",
])
def test_bad_values_fail(values):
    assert run(values) == 2


def test_other_corner_row_is_not_taken():
    assert hand_pnp.main(["--values", str(CASES / "values_inside.csv"), "--model", str(MODEL),
                          "--corner", "ss_m20"]) == 2
