"""benches/res_string.sp on stand-in strings of ideal resistors."""

import shutil
import subprocess
from pathlib import Path

import pytest

from medwell.output import read_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "res_string.sp"
CASES = ROOT / "tests" / "cases" / "res_string"
FIGURES = ("r_end_kohm", "tap_error_pct")


def run_bench(tmp_path, stand_in):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    title, rest = DECK.read_text().split("\n", 1)
    deck = tmp_path / "res_string.sp"
    deck.write_text(f"{title}\n.include {CASES / stand_in}\n{rest}")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_figures(result.stdout + result.stderr, FIGURES)


def test_even_string(tmp_path):
    figures = run_bench(tmp_path, "even.spice")
    assert figures["r_end_kohm"] == pytest.approx(8.0, rel=1e-6)
    assert figures["tap_error_pct"] == pytest.approx(0.0, abs=1e-9)


# the worst tap is found whichever end it lies at
@pytest.mark.parametrize("stand_in", ["first_high.spice", "last_high.spice"])
def test_worst_tap_either_end(tmp_path, stand_in):
    figures = run_bench(tmp_path, stand_in)
    assert figures["r_end_kohm"] == pytest.approx(8.08, rel=1e-6)
    assert figures["tap_error_pct"] == pytest.approx(100 * 0.56 / 64.64, rel=1e-5)


def test_missing_unit(tmp_path):
    figures = run_bench(tmp_path, "missing_unit.spice")
    assert figures["r_end_kohm"] == pytest.approx(7.0, rel=1e-5)
    assert figures["tap_error_pct"] == pytest.approx(12.5, rel=1e-4)
