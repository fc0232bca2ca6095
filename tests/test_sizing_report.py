from pathlib import Path

import pytest

from medwell.sizing import report

CASES = Path("tests/cases/devices")


@pytest.mark.parametrize("table", ["garbled_value.csv", "header_only.csv", "missing.csv"])
def test_bad_device_table_fails(table, tmp_path, capsys):
    assert report.main(["--devices", str(CASES / table), "--sizes", str(tmp_path / "sizes.toml")]) == 2
    assert "sizing: ERROR" in capsys.readouterr().err


def test_committed_sizes_agree_and_the_report_has_every_section(capsys):
    assert report.main([]) == 0
    out = capsys.readouterr().out
    assert "ripple cap" in out and "VDDG reservoir" in out and "total, routing" in out
    assert out.count("== ") == 10                       # five corners at VBAT 4.0 and 3.0 V
    assert out.count("  total loss ") == 10
    assert out.count("  MD's damper: ") == 10
    assert "MD series resistor" in out


def test_sizes_file_names_md_and_its_series_resistor():
    sizes = report.SIZES.read_text()
    assert '[md]\ndevice = "nfet_g5v0d10v5"\nnf = 2\nwf = 5\nl = 0.5\nseries = "resistor_string_n1_w2p85_l1p5"\n' in sizes


def test_stale_sizes_file_fails(tmp_path, capsys):
    stale = tmp_path / "sizes.toml"
    stale.write_text(report.SIZES.read_text().replace("nf = ", "nf = 1", 1))
    assert report.main(["--sizes", str(stale)]) == 1
    assert "differs" in capsys.readouterr().out
    assert report.main(["--sizes", str(tmp_path / "none.toml")]) == 1
