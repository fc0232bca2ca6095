import os
from pathlib import Path

import pytest

from medwell.checks import hand_mirror
from medwell.checks.hand_mirror import FIGURES, KIT_FIGURES, compare, conductance_term, finite_number
from medwell.checks.ron_compare import CompareError, parse_figures, read_values

from fake_ngspice import install as install_fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mirror"
DECK = ROOT / "benches" / "hand" / "mirror_kit.sp"


def case(name):
    return CASES / name


@pytest.fixture
def kit():
    return parse_figures(case("kit_good.log").read_text(), KIT_FIGURES)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    install_fake_ngspice(tmp_path, monkeypatch, case("kit_good.log"))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return monkeypatch


def run_main(tmp_path, values):
    return hand_mirror.main(["--deck", str(DECK), "--values", str(values), "--run-dir", str(tmp_path / "run")])


# hand figures
def test_hand_terms(kit):
    assert conductance_term(kit, "up") == pytest.approx(0.428661, rel=1e-5)
    assert conductance_term(kit, "dn") == pytest.approx(-0.863662, rel=1e-5)
    assert hand_mirror.width_ratio() == 4


@pytest.mark.parametrize("log", ["kit_garbled_number.log", "kit_missing_figure.log"])
def test_bad_kit_output_fails(log):
    with pytest.raises(CompareError):
        parse_figures(case(log).read_text(), KIT_FIGURES)


# values.csv
def test_read_inside(kit):
    extracted = read_values(case("values_inside.csv"), "tt_27", FIGURES, parse=finite_number)
    assert extracted["mirror_err_eq_pct"] == -0.0246008
    assert all(row[4] for row in compare(kit, extracted))


@pytest.mark.parametrize("name", ["values_missing_row.csv", "values_garbled_value.csv",
                                  "values_truncated.csv", "values_schematic_only.csv", "no_such_file.csv"])
def test_bad_values_fail(name):
    with pytest.raises(CompareError):
        read_values(case(name), "tt_27", FIGURES, parse=finite_number)


@pytest.mark.parametrize("text", ["nan", "inf", "", "0.4x3"])
def test_finite_number_refuses(text):
    with pytest.raises(CompareError):
        finite_number(text, "figure")


def test_finite_number_keeps_sign():
    assert finite_number("-0.82", "figure") == -0.82


# bands
INSIDE = ["inside", "up_edge_high", "up_edge_low", "dn_edge_high", "dn_edge_low", "eq_edge_high", "eq_edge_low"]
OUTSIDE = {
    "up_past_high": "gds_term_up_pct", "up_past_low": "gds_term_up_pct", "up_doubled": "gds_term_up_pct",
    "up_swapped": "gds_term_up_pct", "dn_past_high": "gds_term_dn_pct", "dn_past_low": "gds_term_dn_pct",
    "dn_halved": "gds_term_dn_pct", "dn_swapped": "gds_term_dn_pct", "eq_past_high": "current_ratio",
    "eq_past_low": "current_ratio",
}


@pytest.mark.parametrize("name", INSIDE)
def test_inside_passes(kit, name):
    extracted = read_values(case(f"values_{name}.csv"), "tt_27", FIGURES, parse=finite_number)
    assert [row[0] for row in compare(kit, extracted) if not row[4]] == []


@pytest.mark.parametrize("name", OUTSIDE)
def test_outside_fails(kit, name):
    extracted = read_values(case(f"values_{name}.csv"), "tt_27", FIGURES, parse=finite_number)
    assert [row[0] for row in compare(kit, extracted) if not row[4]] == [OUTSIDE[name]]


# the command
def test_main_passes(fake_ngspice, tmp_path, capsys):
    assert run_main(tmp_path, case("values_inside.csv")) == 0
    assert "hand_mirror: PASS" in capsys.readouterr().out


def test_main_fails_outside(fake_ngspice, tmp_path, capsys):
    assert run_main(tmp_path, case("values_up_swapped.csv")) == 1
    assert "hand_mirror: FAIL gds_term_up_pct" in capsys.readouterr().out


@pytest.mark.parametrize("values, log, status", [
    ("no_such_file.csv", "kit_good.log", 0),
    ("values_missing_row.csv", "kit_good.log", 0),
    ("values_garbled_value.csv", "kit_good.log", 0),
    ("values_inside.csv", "kit_garbled_number.log", 0),
    ("values_inside.csv", "kit_missing_figure.log", 0),
    ("values_inside.csv", "kit_good.log", 1),
])
def test_main_errors(fake_ngspice, tmp_path, values, log, status):
    fake_ngspice.setenv("FAKE_NGSPICE_LOG", str(case(log)))
    fake_ngspice.setenv("FAKE_NGSPICE_STATUS", str(status))
    assert run_main(tmp_path, case(values)) == 2


def test_main_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run_main(tmp_path, case("values_inside.csv")) == 2
