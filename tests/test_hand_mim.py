import os
import shutil
from pathlib import Path

import pytest

from medwell.checks import hand_mim
from medwell.checks.hand_mim import MODEL_FILE, PARAMETER_FILES, CompareError, read_model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mim"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def run(report, capsys):
    status = hand_mim.main(["--values", str(CASES / report)])
    return status, capsys.readouterr()


# the kit's numbers
def test_model_at_tt():
    model = read_model(KIT)
    assert model.area_f_per_um2 == pytest.approx(2.0e-15)
    assert model.perimeter_f_per_um == pytest.approx(0.19e-15)
    assert model.shrink_um == pytest.approx(-0.025)
    assert model.unit_farad(10, 10) == pytest.approx(206.58225e-15, rel=1e-9)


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


# unreadable kit
@pytest.fixture
def kit_copy(tmp_path):
    """The files the check reads, copied into a kit tree of our own."""
    root = tmp_path / "sky130A"
    for relative in [MODEL_FILE, *(f"libs.tech/combined/{path}" for path in PARAMETER_FILES.values())]:
        target = root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(KIT / relative, target)
    return root


def spoil(root, relative, old, new):
    path = root / relative
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_kit_copy_reads(kit_copy):
    assert read_model(kit_copy) == read_model(KIT)


LINEAR = "libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
TYPICAL = "libs.tech/combined/rescap/res_typical__cap_typical.spice"


@pytest.mark.parametrize("relative, old, new", [
    (LINEAR, "+ camimc=", "+ camimx="),
    (LINEAR, "+ cpmimc = 0.19e-15", "+ cpmimc = 0.19e-15\n+ cpmimc = 0.19e-15"),
    (LINEAR, "cpmimc = 0.19e-15", "cpmimc = 0.19f-15"),
    (TYPICAL, "+ tol_m3 = 0.0", "+ tol_m3 = zero"),
    (MODEL_FILE, "cpmimc*((wc)+(lc))*2", "cpmimc*((wc)+(lc))"),
])
def test_spoiled_kit_fails(kit_copy, relative, old, new):
    spoil(kit_copy, relative, old, new)
    with pytest.raises(CompareError):
        read_model(kit_copy)


def test_missing_model_file_fails(kit_copy):
    (kit_copy / MODEL_FILE).unlink()
    with pytest.raises(CompareError, match="does not exist"):
        read_model(kit_copy)


def test_missing_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, output = run("values_inside.csv", capsys)
    assert status == 2
    assert "PDK_ROOT" in output.err
