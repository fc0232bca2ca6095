from pathlib import Path

import pytest

from medwell.output import read_figures
from medwell.checks.ron_compare import run_kit_deck
from medwell.primitives import netlist
from medwell.sizing import devices, model

DECK = Path("benches/hand/er_triangle.sp")
MLS = ("nfet_g5v0d10v5", 162, 10, 0.5)


def test_conduction_energy_against_a_transient(tmp_path):
    """E_R = (i_pk^2/3)*R*t_E of the model against the MLS tile's schematic in ngspice, within 10 %."""
    _, text = netlist.switch_subckt(*MLS)
    (tmp_path / "tile.spice").write_text(text)
    simulated = read_figures(run_kit_deck(DECK, tmp_path), ["e_r_pj"])["e_r_pj"] * 1e-12

    rsp = devices.load(Path("medwell/sizing/devices.csv")).value("tt_27", "rsp_mls")
    predicted = model.resistive_energy(6e-3, rsp / (MLS[1] * MLS[2]), 282e-9)
    print(f"MLS tile {simulated * 1e12:.2f} pJ, model {predicted * 1e12:.2f} pJ")
    assert simulated == pytest.approx(predicted, rel=0.10)
