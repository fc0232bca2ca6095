import math
import os
import shutil
from pathlib import Path

import pytest

from medwell.checks import hand_pair
from medwell.checks.hand_pair import CompareError, compare, hand_figures, read_spread
from medwell.tech.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "hand_pair"

# 8 fingers of 4 x 1 um a device, from the kit's nfet_01v8 and pfet_01v8 matching constants
HAND = {"pair_offset_n": 2.7631836, "pair_offset_p": 4.392}


def case(name):
    return CASES / name


def kit(tmp_path, global_case="models_global_good.spice", fet_case="models_fet_good.spice"):
    """A PDK root holding only the two model files we read."""
    folder = tmp_path / "pdk" / hand_pair.MODELS
    folder.mkdir(parents=True)
    shutil.copy(case(global_case), folder / "models_global.spice")
    shutil.copy(case(fet_case), folder / "models_fet.spice")
    return tmp_path / "pdk"


def run_main(monkeypatch, pdk_root, values):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    return hand_pair.main(["--values", str(values)])


# hand figure from the model files
def test_hand_figures_from_excerpts(tmp_path):
    figures = hand_figures(kit(tmp_path), 8, 4, 1)
    assert figures == {row: pytest.approx(value, rel=1e-6) for row, value in HAND.items()}


def test_hand_figures_from_the_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    figures = hand_figures(Path(root), 8, 4, 1)
    assert figures == {row: pytest.approx(value, rel=1e-6) for row, value in HAND.items()}


def test_nfet_size_factor_is_applied(tmp_path):
    # (0.064 + 0.992) * (0.06125 + 0.965) * (0.014 + 0.999) at W = 4 um, L = 1 um
    plain = 3 * math.sqrt(2) * 3.356e-3 / math.sqrt(32) * 1000
    scaled = hand_figures(kit(tmp_path), 8, 4, 1)["pair_offset_n"]
    assert scaled == pytest.approx(plain * 1.056 * 1.02625 * 1.013, rel=1e-6)


def test_doubled_constant_doubles_the_figure(tmp_path):
    figures = hand_figures(kit(tmp_path, global_case="models_global_p_doubled.spice"), 8, 4, 1)
    assert figures["pair_offset_p"] == pytest.approx(2 * HAND["pair_offset_p"], rel=1e-6)


@pytest.mark.parametrize("global_case, fet_case, words", [
    ("models_global_no_n.spice", "models_fet_good.spice", "0 values of sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    ("models_global_garbled_n.spice", "models_fet_good.spice", "is not a number"),
    ("models_global_good.spice", "models_fet_p_term_moved.spice", "not where we read it"),
    ("models_global_good.spice", "models_fet_n_no_factor.spice", "no size factor"),
])
def test_bad_model_files_fail(tmp_path, global_case, fet_case, words):
    with pytest.raises(CompareError, match=words):
        hand_figures(kit(tmp_path, global_case, fet_case), 8, 4, 1)


def test_missing_model_file_fails(tmp_path):
    root = kit(tmp_path)
    (root / hand_pair.MODELS / "models_fet.spice").unlink()
    with pytest.raises(KitError, match="does not exist"):
        hand_figures(root, 8, 4, 1)


# signoff's values table
def test_spread_is_half_the_gap():
    spreads = read_spread(case("values_inside.csv"))
    assert spreads["pair_offset_n"] == pytest.approx(1.10 * HAND["pair_offset_n"], rel=1e-6)
    assert spreads["pair_offset_p"] == pytest.approx(1.06 * HAND["pair_offset_p"], rel=1e-6)


def test_spread_does_not_depend_on_row_order():
    assert read_spread(case("values_greatest_first.csv")) == read_spread(case("values_inside.csv"))


@pytest.mark.parametrize("values, words", [
    ("no_such_values.csv", "does not exist"),
    ("values_missing_row.csv", "0 3sigma rows of pair_offset_p"),
    ("values_one_row.csv", "1 3sigma rows of pair_offset_n"),
    ("values_repeated.csv", "3 3sigma rows of pair_offset_n"),
    ("values_schematic_only.csv", "0 3sigma rows of pair_offset_p"),
    ("values_other_corner.csv", "0 3sigma rows of pair_offset_n"),
    ("values_wrong_unit.csv", "not 'mV'"),
    ("values_garbled.csv", "0 3sigma rows of pair_offset_n"),
    ("values_text_value.csv", "'offset' is not a number"),
    ("values_nan_value.csv", "not finite"),
    ("values_no_spread.csv", "mismatch was not applied"),
])
def test_bad_values_fail(values, words):
    with pytest.raises(CompareError, match=words):
        read_spread(case(values))


# ratio band
@pytest.mark.parametrize("values", [
    "values_inside.csv", "values_n_edge_low.csv", "values_n_edge_high.csv",
    "values_p_edge_low.csv", "values_p_edge_high.csv",
])
def test_inside_band_passes(values):
    assert all(row[4] for row in compare(HAND, read_spread(case(values))))


@pytest.mark.parametrize("values, bad", [
    ("values_n_below.csv", "pair_offset_n"),
    ("values_n_past_high.csv", "pair_offset_n"),
    ("values_p_below.csv", "pair_offset_p"),
    ("values_p_past_high.csv", "pair_offset_p"),
    ("values_n_double.csv", "pair_offset_n"),
    ("values_p_half.csv", "pair_offset_p"),
])
def test_outside_band_fails(values, bad):
    assert [row[0] for row in compare(HAND, read_spread(case(values))) if not row[4]] == [bad]


def test_ratio_is_signoff_over_hand():
    higher = {row: value * 1.3 for row, value in HAND.items()}
    assert all(row[4] for row in compare(HAND, higher))
    assert not any(row[4] for row in compare({row: value * 2 for row, value in higher.items()}, HAND))


def test_swapped_devices_fail():
    swapped = {"pair_offset_n": HAND["pair_offset_p"], "pair_offset_p": HAND["pair_offset_n"]}
    assert not any(row[4] for row in compare(HAND, swapped))


# whole command
def test_command_passes(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, kit(tmp_path), case("values_inside.csv")) == 0
    out = capsys.readouterr().out
    assert "1.100" in out and "1.060" in out and "hand_pair: PASS" in out


def test_command_fails_outside(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, kit(tmp_path), case("values_p_past_high.csv")) == 1
    assert "hand_pair: FAIL pair_offset_p" in capsys.readouterr().out


def test_command_fails_on_missing_values(monkeypatch, tmp_path):
    assert run_main(monkeypatch, kit(tmp_path), tmp_path / "values.csv") == 2


def test_command_fails_on_missing_row(monkeypatch, tmp_path):
    assert run_main(monkeypatch, kit(tmp_path), case("values_missing_row.csv")) == 2


def test_command_fails_on_garbled_value(monkeypatch, tmp_path):
    assert run_main(monkeypatch, kit(tmp_path), case("values_text_value.csv")) == 2


def test_command_fails_on_other_kit(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path / "nokit", case("values_inside.csv")) == 2
    assert "does not exist" in capsys.readouterr().err


def test_command_fails_without_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert hand_pair.main(["--values", str(case("values_inside.csv"))]) == 2
