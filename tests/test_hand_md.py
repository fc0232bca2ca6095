from pathlib import Path

import pytest

from medwell.checks import hand_md, hand_stage
from medwell.checks.hand_cells import HandError
from medwell.sizing import devices

CASES = Path("tests/cases/hand_md")
L = 47e-6


@pytest.fixture(scope="module")
def hand_ns():
    stage_model = hand_stage.design_model(devices.load(hand_stage.DEVICES))
    return stage_model.damper(hand_stage.committed_design().md_um)[1] * 1e9


def run(case, capsys):
    code = hand_md.main(["--log", str(CASES / case)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# the hand figure

def test_hand_figure_is_l_over_the_damper_and_esr(hand_ns):
    # 2527.3 ohm*um over 10 um and the tile's 1120.2 ohm at tt_27, with 5.6 ohm of ESR
    assert hand_ns == pytest.approx(L / (2527.3 / 10 + 1120.2 + 5.6) * 1e9, rel=1e-9)
    assert hand_ns == pytest.approx(34.094, abs=1e-3)


def test_committed_run_passes(capsys):
    code, out, _ = run("passes.log", capsys)
    assert code == 0
    assert "md_decay_ns       32.459    34.094  0.9520  0.7 to 1.4  ok" in out
    assert out.rstrip().endswith("hand_md: PASS")


def test_slow_root_is_a_few_percent_faster_than_l_over_r():
    # the committed design at tt_27: 1372.9 ohm and 1.518 pF
    slow = hand_md.slow_root_s(1372.9, 1.518e-12, L, 5.6)
    assert 0.93 < slow / (L / (1372.9 + 5.6)) < 0.94
    assert hand_md.slow_root_s(1372.9, 1e-18, L, 5.6) == pytest.approx(L / (1372.9 + 5.6), rel=1e-6)
    with pytest.raises(HandError, match="rings"):
        hand_md.slow_root_s(4000, 1.518e-12, L, 5.6)


# the band's ends

@pytest.mark.parametrize("case, edge, inside", [
    ("inside_low.log", hand_md.LOW_RATIO, True), ("past_low.log", hand_md.LOW_RATIO, False),
    ("inside_high.log", hand_md.HIGH_RATIO, True), ("past_high.log", hand_md.HIGH_RATIO, False),
])
def test_just_inside_and_just_past_each_end(case, edge, inside, hand_ns, capsys):
    bench = hand_stage.read_log(CASES / case, (hand_md.FIGURE,))[hand_md.FIGURE]
    ratio, held = hand_md.compare(bench, hand_ns)
    # within 1 % of the edge, so a moved hand figure shows here first
    assert ratio == pytest.approx(edge, rel=0.01)
    assert held is inside
    code, out, _ = run(case, capsys)
    assert code == (0 if inside else 1)
    assert ("hand_md: PASS" in out) is inside
    assert ("hand_md: FAIL md_decay_ns outside 0.7 to 1.4" in out) is not inside


def test_factor_of_two_either_way_fails(hand_ns):
    for factor in (0.5, 2.0):
        assert not hand_md.compare(factor * hand_ns, hand_ns)[1]


# logs that cannot be compared

@pytest.mark.parametrize("case, message", [
    ("none.log", "cannot be read"),
    ("garbled.log", "'3x.459' is not a number"),
    ("no_figure.log", "printed no md_decay_ns"),
    ("incomplete.log", "did not complete"),
])
def test_unreadable_logs_fail(case, message, capsys):
    code, out, err = run(case, capsys)
    assert code == 2
    assert message in err and "PASS" not in out


def test_non_positive_decay_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text((CASES / "passes.log").read_text().replace("md_decay_ns = 32.459", "md_decay_ns = -32.459"))
    assert hand_md.main(["--log", str(path)]) == 2
    assert "is not positive" in capsys.readouterr().err
