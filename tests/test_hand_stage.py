import re
import tomllib
from pathlib import Path

import pytest

from medwell.checks import hand_stage
from medwell.checks.hand_cells import HandError
from medwell.sizing import devices, drawn

CASES = Path("tests/cases/hand_stage")
PASSES = CASES / "passes.log"
SIZES = Path("medwell/sizing/sizes.toml")


@pytest.fixture(scope="module")
def committed():
    return hand_stage.design_model(devices.load(hand_stage.DEVICES)), hand_stage.committed_design()


def rows_of(path, committed):
    rows, _, _ = hand_stage.check(hand_stage.read_log(path), *committed)
    return {row.figure: row for row in rows}


def with_figures(tmp_path, changes):
    text = PASSES.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"^{name} = .*$", f"{name} = {value:.9g}", text, flags=re.MULTILINE)
        assert count == 1, name
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# the committed log

def test_committed_log_passes(committed, capsys):
    assert hand_stage.main(["--log", str(PASSES)]) == 0
    printed = capsys.readouterr().out
    assert "1 VOUT1 and 6 VBAT packets" in printed
    assert "FAIL" not in printed
    assert len(rows_of(PASSES, committed)) == 2 + len(hand_stage.CATEGORIES)


# each figure just past its band and just inside it, the bench above and below the model

def bench_changes(figure, difference, committed):
    """The figures that put the bench's value of one compared figure at the model's less difference."""
    figures = hand_stage.read_log(PASSES)
    _, predicted, at_peak = hand_stage.check(figures, *committed)
    if figure == "efficiency":
        return {"efficiency_pct": predicted.efficiency - difference}
    if figure == "E_IN":
        return {"e_in_pj": predicted.packets * at_peak.e_in_per_packet / (1 + difference / 100)}
    bench = {name: names for name, names, _ in hand_stage.CATEGORIES}[figure]
    share = predicted.share(figure) - difference
    others = sum(figures[name] for name in bench[1:])
    return {bench[0]: share / 100 * figures["e_in_pj"] - others}


FIGURES = ["efficiency", "E_IN"] + [name for name, _, _ in hand_stage.CATEGORIES]


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("difference, held", [(2.01, False), (-2.01, False), (1.99, True), (-1.99, True)])
def test_each_figure_at_its_band(figure, difference, held, committed, tmp_path):
    path = with_figures(tmp_path, bench_changes(figure, difference, committed))
    rows = rows_of(path, committed)
    row, = [row for name, row in rows.items() if name.startswith(figure)]
    assert row.difference == pytest.approx(difference, abs=1e-4)
    assert row.held is held
    assert [name for name, other in rows.items() if not other.held] == ([] if held else [row.figure])
    assert hand_stage.main(["--log", str(path)]) == (0 if held else 1)


# logs that cannot be compared

@pytest.mark.parametrize("case, message", [
    ("missing_figure.log", "printed no e_mb_pj"),
    ("garbled.log", "'27x.2' is not a number"),
    ("incomplete.log", "did not complete"),
    ("none.log", "cannot be read"),
])
def test_unreadable_logs_fail(case, message, capsys):
    with pytest.raises(HandError, match=message):
        hand_stage.read_log(CASES / case)
    assert hand_stage.main(["--log", str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("changes, message", [
    ({"n_vout1_packets": 2}, "2 VOUT1 packets"),
    ({"n_vbat_packets": 5.5}, "not a whole number"),
    ({"e_in_pj": 0}, "not positive"),
])
def test_a_window_other_than_one_vout1_period_fails(changes, message, tmp_path):
    with pytest.raises(HandError, match=message):
        hand_stage.read_log(with_figures(tmp_path, changes))


def test_log_with_an_error_line_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(PASSES.read_text() + "Error: measure  t_b  when(WHEN) : out of interval\n")
    with pytest.raises(HandError, match="reports an error"):
        hand_stage.read_log(path)


# the model's side

def test_esr_of_one_vout1_packet_by_hand(committed):
    stage_model, design = committed
    i_pk, inductance = design.i_pk, 47e-6
    t_e = inductance * i_pk / 1.0
    t_d = inductance * i_pk / (1.8 - 1.0)
    hand = i_pk ** 2 / 3 * 5.6 * (t_e + t_d)
    window = hand_stage.model_window(stage_model, design, 0)
    assert window.packets == 1
    assert window.energies["ESR"] * 1e-12 == pytest.approx(hand, rel=0.01)


def test_every_loss_of_the_model_is_compared(committed, monkeypatch):
    stage_model, design = committed
    original = stage_model.packet

    def with_a_new_loss(kind, design):
        packet = original(kind, design)
        packet.losses["new loss"] = 1e-12
        return packet

    monkeypatch.setattr(stage_model, "packet", with_a_new_loss)
    with pytest.raises(HandError, match="new loss is in no compared category"):
        hand_stage.model_window(stage_model, design, 1)


def test_peak_row_takes_the_bench_current(committed):
    figures = hand_stage.read_log(PASSES)
    _, predicted, at_peak = hand_stage.check(figures, *committed)
    ratio = (figures["il_peak_ma"] * 1e-3 / committed[1].i_pk) ** 2
    assert at_peak.e_in == pytest.approx(predicted.e_in * ratio, rel=1e-9)


def test_design_is_the_sizes_file(tmp_path):
    sizes = tomllib.loads(SIZES.read_text())
    design = hand_stage.committed_design()
    assert design.i_pk == pytest.approx(sizes["i_pk_ma"] * 1e-3)
    for name in ("mls", "mb", "m1", "md"):
        assert getattr(design, f"{name}_um") == sizes[name]["nf"] * sizes[name]["wf"]
    assert design.c_res == pytest.approx(sizes["vddg_reservoir"]["capacitance_pf"] * 1e-12, abs=0.006e-12)
    broken = tmp_path / "sizes.toml"
    broken.write_text("i_pk_ma = 6.6\n")
    with pytest.raises(HandError, match="gives no design"):
        hand_stage.committed_design(broken)


def test_stage_and_power_bench_run_the_committed_design():
    sizes = tomllib.loads(SIZES.read_text())
    tiles = {"XMLS": f"switch_n5_nf{sizes['mls']['nf']}_w10_l0p5", "XMB": f"switch_p5_nf{sizes['mb']['nf']}_w10_l0p5",
             "XMD": f"switch_n5_nf{sizes['md']['nf']}_w5_l0p5"}
    for instance, tile in tiles.items():
        assert drawn.instance_cell("sido_stage", instance) == tile
    assert f"isolated_n5_nf{sizes['m1']['nf']}_w10_l0p5_sel" == drawn.instance_cell("pwell_network", "XM1")
    bench = Path("benches/power.sp").read_text()
    assert re.search(rf"^\.param i_pk = {sizes['i_pk_ma']:g}m$", bench, re.MULTILINE)

