import json
from pathlib import Path

import pytest

from medwell.checks import hand_sizing
from medwell.checks.hand_cells import HandError
from tests.sizing_table import Table

CASES = Path("tests/cases/hand_sizing")
CELLS = CASES / "cells"


def test_node_energy_of_an_inverter_is_its_output_charge():
    # only OUT switches: two drains of 10 um (p) and 4 um (n), and the load
    table = Table()
    energy = hand_sizing.node_energy(table, "tt_27", "inverter", 4.0, load_f=100e-15, cell_dir=CELLS)
    hand = (0.9e-15 * 10 + 0.8e-15 * 4 + 100e-15) * 16
    assert energy == pytest.approx(hand, rel=1e-9)


def test_node_energy_counts_the_inner_node_gates():
    # A: drains of XP1 (2 um p) and XN1 (1 um n), gates of XP2 (8 um p) and XN2 (4 um n)
    table = Table()
    inner = 0.9 * 2 + 0.8 * 1 + 1.6 * 8 + 1.8 * 4
    out = 0.9 * 8 + 0.8 * 4
    energy = hand_sizing.node_energy(table, "tt_27", "chain", 2.0, cell_dir=CELLS)
    assert energy == pytest.approx((inner + out) * 1e-15 * 4, rel=1e-9)


@pytest.mark.parametrize("cell, message", [("odd", "not IN OUT VDD GND"), ("mixed", "not a switch tile")])
def test_node_energy_refuses_what_it_cannot_sum(cell, message):
    with pytest.raises(HandError, match=message):
        hand_sizing.node_energy(Table(), "tt_27", cell, 4.0, cell_dir=CELLS)


def test_extracted_capacitance_to_the_substrate_in_either_order():
    total = hand_sizing.extracted_to_substrate_f("extracted", "BOT", netlists=CASES)
    assert total == pytest.approx(83e-15)
    assert hand_sizing.extracted_to_substrate_f("extracted", "TA", netlists=CASES) == pytest.approx(1e-15)


@pytest.mark.parametrize("tile, node, message", [
    ("extracted", "TB", "no capacitor from TB"), ("garbled", "BOT", "no plain value"), ("none", "BOT", "cannot be read"),
])
def test_extracted_capacitance_fails_on_bad_input(tile, node, message):
    with pytest.raises(HandError, match=message):
        hand_sizing.extracted_to_substrate_f(tile, node, netlists=CASES)


def test_signoff_area(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"a.area_um2": 12.5, "b.area_um2": "x"}}))
    figures = hand_sizing.signoff_figures(report)
    assert hand_sizing.signoff_area_um2(figures, "a") == 12.5
    for tile in ("b", "c"):
        with pytest.raises(HandError, match="no area"):
            hand_sizing.signoff_area_um2(figures, tile)
    report.write_text("{")
    with pytest.raises(HandError, match="no figures"):
        hand_sizing.signoff_figures(report)
    with pytest.raises(HandError, match="no figures"):
        hand_sizing.signoff_figures(tmp_path / "none.json")
