import os
from pathlib import Path

import pytest

from medwell.checks import ron_compare
from medwell.checks.ron_compare import CompareError, compare, parse_figures, read_values

from fake_ngspice import install as install_fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ron_compare"
DECK = ROOT / "benches" / "hand" / "ron_kit.sp"
KIT = {"ron_mls_ohm": 2.43211, "ron_mb_ohm": 8.95614, "ron_md_switch_ohm": 399.535, "ron_md_ohm": 199.767}


def case(name):
    return CASES / name


def kit_log(name):
    return case(name).read_text()


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    install_fake_ngspice(tmp_path, monkeypatch, case("kit_good.log"))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return monkeypatch


def run_main(tmp_path, report, *extra):
    return ron_compare.main(["--deck", str(DECK), "--values", str(report),
                             "--run-dir", str(tmp_path / "run"), *extra])


# ngspice output
def test_parse_good_output():
    assert parse_figures(kit_log("kit_good.log")) == KIT


@pytest.mark.parametrize("log", [
    "kit_garbled_number.log",
    "kit_garbled_line.log",
    "kit_missing_figure.log",
    "kit_repeated_figure.log",
    "kit_negative_figure.log",
    "kit_model_error.log",
])
def test_parse_bad_output_fails(log):
    with pytest.raises(CompareError):
        parse_figures(kit_log(log))


def test_parse_ignores_other_assignments():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + kit_log("kit_good.log")
    assert parse_figures(text) == KIT


# signoff values table
def test_report_inside_reads_tt_27():
    extracted = read_values(case("values_inside.csv"))
    assert extracted["ron_mls_ohm"] == pytest.approx(2.43211 * 1.10, rel=1e-5)


@pytest.mark.parametrize("report", [
    "values_missing_figure.csv",
    "values_other_corner.csv",
    "values_garbled.csv",
    "values_text_value.csv",
    "values_schematic_only.csv",
    "values_repeated.csv",
    "values_wrong_unit.csv",
    "no_such_values.csv",
])
def test_bad_report_fails(report):
    with pytest.raises(CompareError):
        read_values(case(report))


def test_missing_figure_is_named():
    with pytest.raises(CompareError, match=r"0 rows of ron_md at tt_27"):
        read_values(case("values_missing_figure.csv"))


# ratio limits
@pytest.mark.parametrize("report", ["values_inside.csv", "values_edge_inside.csv"])
def test_ratio_inside_passes(report):
    rows = compare(KIT, read_values(case(report)))
    assert all(row[4] for row in rows)


@pytest.mark.parametrize("report, bad", [
    ("values_past_high_first.csv", "ron_mls_ohm"),
    ("values_past_high_last.csv", "ron_md_ohm"),
    ("values_below_first.csv", "ron_mls_ohm"),
    ("values_below_last.csv", "ron_md_ohm"),
    ("values_double.csv", "ron_mb_ohm"),
    ("values_half.csv", "ron_mb_ohm"),
])
def test_ratio_outside_fails(report, bad):
    rows = compare(KIT, read_values(case(report)))
    assert [row[0] for row in rows if not row[4]] == [bad]


def test_ratio_is_extracted_over_kit():
    extracted = dict(KIT, ron_mb_ohm=KIT["ron_mb_ohm"] * 1.2)
    swapped = compare(extracted, KIT)
    assert [row[4] for row in compare(KIT, extracted)] == [True, True, True, True]
    assert [row[4] for row in swapped] == [True, False, True, True]


# whole command with a stand-in ngspice
def test_command_passes_inside(fake_ngspice, tmp_path, capsys):
    assert run_main(tmp_path, case("values_inside.csv")) == 0
    out = capsys.readouterr().out
    assert "ron_mls_ohm" in out and "1.100" in out and "ron_compare: PASS" in out


def test_command_fails_past_high(fake_ngspice, tmp_path, capsys):
    assert run_main(tmp_path, case("values_past_high_first.csv")) == 1
    assert "ron_compare: FAIL ron_mls_ohm" in capsys.readouterr().out


def test_command_fails_below(fake_ngspice, tmp_path):
    assert run_main(tmp_path, case("values_below_last.csv")) == 1


def test_command_fails_missing_report(fake_ngspice, tmp_path):
    assert run_main(tmp_path, tmp_path / "report.json") == 2


def test_command_fails_report_missing_figure(fake_ngspice, tmp_path):
    assert run_main(tmp_path, case("values_missing_figure.csv")) == 2


def test_command_fails_garbled_output(fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_NGSPICE_LOG", str(case("kit_garbled_number.log")))
    assert run_main(tmp_path, case("values_inside.csv")) == 2


# the runner's own failures are tested in tests/test_spice.py; one reaches the command here
def test_command_fails_ngspice_error(fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE_LOG", str(case("kit_model_error.log")))
    fake_ngspice.setenv("FAKE_NGSPICE_STATUS", "1")
    assert run_main(tmp_path, case("values_inside.csv")) == 2
    assert f"{tmp_path / 'run' / 'ron_kit.sp'}: ngspice exited with status 1" in capsys.readouterr().err


def test_command_fails_missing_deck(fake_ngspice, tmp_path):
    assert ron_compare.main(["--deck", str(tmp_path / "ron_kit.sp"),
                             "--values", str(case("values_inside.csv")),
                             "--run-dir", str(tmp_path / "run")]) == 2


# the one real simulation
def test_kit_deck_in_ngspice(tmp_path, capsys):
    assert run_main(tmp_path, case("values_inside.csv")) == 0
    kit = parse_figures((tmp_path / "run" / "ron_kit.log").read_text())
    for name, value in KIT.items():
        assert kit[name] == pytest.approx(value, rel=1e-3)
    assert "ron_compare: PASS" in capsys.readouterr().out


# M1 tile against its own kit deck
M1_DECK = ROOT / "benches" / "hand" / "ron_m1_kit.sp"
M1_NAMES = ron_compare.M1_FIGURES
M1_KIT = {"ron_m1_ohm": 4.36769}


def run_m1(tmp_path, report, *extra):
    return ron_compare.main(["--tile", "m1", "--deck", str(M1_DECK), "--values", str(report),
                             "--run-dir", str(tmp_path / "run"), *extra])


def test_m1_tile_uses_its_own_deck():
    assert ROOT / ron_compare.TILES["m1"][0] == M1_DECK
    assert ron_compare.TILES["m1"][1] == ("ron_m1_ohm",)


def test_m1_parse_good_output():
    assert parse_figures(kit_log("kit_m1_good.log"), M1_NAMES) == M1_KIT


@pytest.mark.parametrize("log", [
    "kit_m1_garbled_number.log",
    "kit_m1_missing_figure.log",
    "kit_good.log",
    "kit_model_error.log",
])
def test_m1_parse_bad_output_fails(log):
    with pytest.raises(CompareError):
        parse_figures(kit_log(log), M1_NAMES)


def test_m1_report_reads_tt_27_layout():
    extracted = read_values(case("values_m1_inside.csv"), names=M1_NAMES)
    assert extracted == {"ron_m1_ohm": pytest.approx(4.36769 * 1.10, rel=1e-5)}


@pytest.mark.parametrize("report", [
    "values_inside.csv",
    "values_m1_schematic_only.csv",
    "values_garbled.csv",
    "no_such_values.csv",
])
def test_m1_bad_report_fails(report):
    with pytest.raises(CompareError):
        read_values(case(report), names=M1_NAMES)


@pytest.mark.parametrize("report, inside", [
    ("values_m1_inside.csv", True),
    ("values_m1_edge_high.csv", True),
    ("values_m1_edge_low.csv", True),
    ("values_m1_past_high.csv", False),
    ("values_m1_below.csv", False),
])
def test_m1_ratio_limits(report, inside):
    rows = compare(M1_KIT, read_values(case(report), names=M1_NAMES), M1_NAMES)
    assert [row[4] for row in rows] == [inside]


def test_m1_ratio_is_extracted_over_kit():
    higher = {"ron_m1_ohm": M1_KIT["ron_m1_ohm"] * 1.2}
    assert compare(M1_KIT, higher, M1_NAMES)[0][4]
    assert not compare(higher, M1_KIT, M1_NAMES)[0][4]


def test_m1_command_passes_inside(fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE_LOG", str(case("kit_m1_good.log")))
    assert run_m1(tmp_path, case("values_m1_inside.csv")) == 0
    out = capsys.readouterr().out
    assert "ron_m1_ohm" in out and "1.100" in out and "ron_compare: PASS" in out


def test_m1_command_fails_past_high(fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE_LOG", str(case("kit_m1_good.log")))
    assert run_m1(tmp_path, case("values_m1_past_high.csv")) == 1
    assert "ron_compare: FAIL ron_m1_ohm" in capsys.readouterr().out


def test_m1_command_fails_without_m1_row(fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE_LOG", str(case("kit_m1_good.log")))
    assert run_m1(tmp_path, case("values_inside.csv")) == 2
    assert "0 rows of ron_m1 at tt_27" in capsys.readouterr().err


def test_m1_command_fails_on_switch_deck_output(fake_ngspice, tmp_path, capsys):
    assert run_m1(tmp_path, case("values_m1_inside.csv")) == 2
    assert "ngspice printed no ron_m1_ohm" in capsys.readouterr().err


def test_unknown_tile_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        ron_compare.main(["--tile", "m2", "--values", str(case("values_m1_inside.csv")),
                          "--run-dir", str(tmp_path / "run")])
    assert stop.value.code == 2


def test_m1_kit_deck_in_ngspice(tmp_path, capsys):
    assert run_m1(tmp_path, case("values_m1_inside.csv")) == 0
    kit = parse_figures((tmp_path / "run" / "ron_m1_kit.log").read_text(), M1_NAMES)
    assert kit["ron_m1_ohm"] == pytest.approx(M1_KIT["ron_m1_ohm"], rel=1e-3)
    assert "ron_compare: PASS" in capsys.readouterr().out
