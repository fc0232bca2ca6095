"""The tiles that the stage places are the ones that signoff/primitives.toml signs off."""

import tomllib
from pathlib import Path

import pytest

from medwell import spice
from medwell.benches.cell_sim import TILE_PREFIXES

ROOT = Path(__file__).resolve().parents[1]
CELL_DIR = ROOT / "cells"
STAGE = CELL_DIR / "sido_stage.spice"
PWELL = CELL_DIR / "pwell_network.spice"
CONFIG = ROOT / "signoff" / "primitives.toml"

# the tiles that must be signed off; MiM arrays are signed off as their own library instances
SIGNED = ("switch_", "isolated_", "resistor_string_")


class TileError(Exception):
    pass


def listed_cells(config: Path) -> set[str]:
    try:
        cells = tomllib.loads(config.read_text())["library"]["cells"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TileError(f"{config} cannot be read: {error}") from None
    except (KeyError, TypeError):
        raise TileError(f"{config} has no [library] cells list") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise TileError(f"{config}: [library] cells is not a list of cell names")
    return set(cells)


def placed_tiles(netlist: Path, cell_dir: Path = CELL_DIR) -> set[str]:
    """Every signed tile that the netlist instances; an instance of anything but a tile or a cell fails."""
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TileError(f"{netlist} cannot be read: {error}") from None
    try:
        lines = spice.logical_lines(text)
    except ValueError as error:
        raise TileError(f"{netlist}:{error.args[0]}: continuation line with nothing to continue") from None

    cells = {path.stem for path in cell_dir.glob("*.spice")}
    tiles = set()
    for number, line in lines:
        if line[0] not in "xX":
            continue
        tokens = [token for token in line.split() if "=" not in token]
        name = tokens[-1]
        if len(tokens) < 3 or not (name.startswith(TILE_PREFIXES) or name in cells):
            raise TileError(f"{netlist}:{number}: {tokens[0]} instances {name!r}, "
                            f"which is neither a tile nor a cell of {cell_dir}")
        if name.startswith(SIGNED):
            tiles.add(name)
    if not tiles:
        raise TileError(f"{netlist} instances no switch, isolated or resistor-string tile")
    return tiles


def unsigned_tiles(netlists, config: Path = CONFIG) -> list[tuple[str, str]]:
    listed = listed_cells(config)
    return sorted((netlist.name, tile) for netlist in netlists for tile in placed_tiles(netlist)
                  if tile not in listed)


def copy_with(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    copy = tmp_path / source.name
    copy.write_text(text.replace(old, new))
    return copy


# the committed netlists
def test_stage_tiles_are_signed_off():
    assert unsigned_tiles([STAGE, PWELL]) == []


def test_power_tiles_are_found():
    tiles = placed_tiles(STAGE) | placed_tiles(PWELL)
    for tile in ("switch_n5_nf162_w10_l0p5", "switch_p5_nf66_w10_l0p5", "switch_n5_nf2_w5_l0p5",
                 "resistor_string_n1_w2p85_l1p5", "isolated_n5_nf106_w10_l0p5_sel", "switch_n5_nf4_w5_l0p5"):
        assert tile in tiles


# another tile in a copy
@pytest.mark.parametrize("source, old, new", [
    (STAGE, "switch_n5_nf162_w10_l0p5", "switch_n5_nf150_w10_l0p5"),
    (STAGE, "switch_p5_nf66_w10_l0p5", "switch_p5_nf50_w10_l0p5"),
    (STAGE, "switch_n5_nf2_w5_l0p5", "switch_n5_nf3_w5_l0p5"),
    (STAGE, "resistor_string_n1_w2p85_l1p5", "resistor_string_n1_w2p85_l2"),
    (PWELL, "isolated_n5_nf106_w10_l0p5_sel", "isolated_n5_nf90_w10_l0p5_sel"),
    (PWELL, "XMPW PW GPW GND GND switch_n5_nf4_w5_l0p5", "XMPW PW GPW GND GND switch_n5_nf6_w5_l0p5"),
])
def test_a_tile_not_listed_fails(tmp_path, source, old, new):
    copy = copy_with(tmp_path, source, old, new)
    other = PWELL if source == STAGE else STAGE
    assert unsigned_tiles([copy, other]) == [(source.name, new.split()[-1])]


def test_a_tile_taken_off_the_list_fails(tmp_path):
    config = copy_with(tmp_path, CONFIG, '    "switch_n5_nf2_w5_l0p5",\n', "")
    assert unsigned_tiles([STAGE, PWELL], config) == [("sido_stage.spice", "switch_n5_nf2_w5_l0p5")]


# files that cannot be read
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(TileError, match="cannot be read"):
        unsigned_tiles([STAGE, tmp_path / "pwell_network.spice"])


@pytest.mark.parametrize("old, new, message", [
    ("XMLS VX G_LS GND GND switch_n5_nf162_w10_l0p5", "XMLS VX G_LS GND GND", "instances 'GND'"),
    ("XMLS VX G_LS GND GND switch_n5_nf162_w10_l0p5", "XMLS switch_n5_nf162_w10_l0p5", "XMLS instances"),
    ("* sido_stage: the SIDO boost stage", "+ sido_stage: the SIDO boost stage", "continuation line"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    copy = copy_with(tmp_path, STAGE, old, new)
    with pytest.raises(TileError, match=message):
        unsigned_tiles([copy, PWELL])


def test_netlist_without_tiles_fails(tmp_path):
    empty = tmp_path / "sido_stage.spice"
    empty.write_text("* sido_stage\n.subckt sido_stage VX GND\n.ends\n")
    with pytest.raises(TileError, match="instances no switch"):
        unsigned_tiles([empty, PWELL])


def test_missing_config_fails(tmp_path):
    with pytest.raises(TileError, match="cannot be read"):
        unsigned_tiles([STAGE, PWELL], tmp_path / "primitives.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[library]\ncells = [", "[library]\ncells = [[", "cannot be read"),
    ("[library]\ncells = [", "[library]\ntiles = [", "no \\[library\\] cells list"),
])
def test_garbled_config_fails(tmp_path, old, new, message):
    config = copy_with(tmp_path, CONFIG, old, new)
    with pytest.raises(TileError, match=message):
        unsigned_tiles([STAGE, PWELL], config)
