import os
import shutil
from pathlib import Path

import pytest

from medwell.checks import ron_compare
from medwell.checks.ron_compare import CompareError, compare, parse_figures, read_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ron_compare"
DECK = ROOT / "benches" / "hand" / "ron_kit.sp"
KIT = {"ron_mls_ohm": 2.62668, "ron_mb_ohm": 11.8221, "ron_md_ohm": 199.767}


def case(name):
    return CASES / name


def kit_log(name):
    return case(name).read_text()


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    shutil.copy(case("fake_ngspice.sh"), bin_dir / "ngspice")
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(case("kit_good.log")))
    monkeypatch.delenv("FAKE_NGSPICE_SLEEP", raising=False)
    monkeypatch.delenv("FAKE_NGSPICE_STATUS", raising=False)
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
    assert extracted["ron_mls_ohm"] == pytest.approx(2.62668 * 1.10, rel=1e-5)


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
    assert [row[4] for row in compare(KIT, extracted)] == [True, True, True]
    assert [row[4] for row in swapped] == [True, False, True]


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


def test_command_fails_ngspice_error(fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_NGSPICE_LOG", str(case("kit_model_error.log")))
    fake_ngspice.setenv("FAKE_NGSPICE_STATUS", "1")
    assert run_main(tmp_path, case("values_inside.csv")) == 2


def test_command_fails_timeout(fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_NGSPICE_SLEEP", "5")
    assert run_main(tmp_path, case("values_inside.csv"), "--timeout", "0.5") == 2


def test_command_fails_without_ngspice(fake_ngspice, tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    fake_ngspice.setenv("PATH", str(empty))
    assert run_main(tmp_path, case("values_inside.csv")) == 2
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_command_fails_without_pdk_root(fake_ngspice, tmp_path):
    fake_ngspice.delenv("PDK_ROOT")
    assert run_main(tmp_path, case("values_inside.csv")) == 2


def test_command_fails_missing_deck(fake_ngspice, tmp_path):
    assert ron_compare.main(["--deck", str(tmp_path / "ron_kit.sp"),
                             "--values", str(case("values_inside.csv")),
                             "--run-dir", str(tmp_path / "run")]) == 2


# the one real simulation
def test_kit_deck_in_ngspice(tmp_path, capsys):
    assert run_main(tmp_path, case("values_inside.csv")) == 0
    kit = parse_figures((tmp_path / "run" / "ngspice.log").read_text())
    for name, value in KIT.items():
        assert kit[name] == pytest.approx(value, rel=1e-3)
    assert "ron_compare: PASS" in capsys.readouterr().out
