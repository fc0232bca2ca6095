import tomllib
from pathlib import Path

import pytest

from medwell.primitives import mim
from medwell.sizing import area, drawn
from medwell.sizing.drawn import DrawnError

CASES = Path("tests/cases/drawn")
SIZES = Path("medwell/sizing/sizes.toml")


# netlists

def test_subcircuits_and_their_instances():
    text = "* two cells\n.subckt a IN OUT\nXN1 OUT IN 0 0 switch_n5_nf1_w1_l0p5\n.ends\n" \
           ".subckt b P Q\nXA P Q a\nXR P Q 0 resistor_string_n2_w0p35_l50 m=1\n.ends\n"
    found = drawn.read_subckts(text, "case")
    assert found["a"] == (("IN", "OUT"), [drawn.Instance("XN1", ("OUT", "IN", "0", "0"), "switch_n5_nf1_w1_l0p5")])
    assert [item.cell for item in found["b"][1]] == ["a", "resistor_string_n2_w0p35_l50"]


def test_continuation_lines_join_their_line():
    text = ".subckt a IN\n* ports go on\n+ OUT\nXN1 OUT IN 0\n+ 0 switch_n5_nf1_w1_l0p5\n.ends\n"
    found = drawn.read_subckts(text, "case")
    assert found["a"] == (("IN", "OUT"), [drawn.Instance("XN1", ("OUT", "IN", "0", "0"), "switch_n5_nf1_w1_l0p5")])


@pytest.mark.parametrize("text, message", [
    (".subckt a X\nM1 a b c d nfet\n.ends\n", "not an instance"),
    (".subckt a X\nXN1 X\n.ends\n", "names no cell"),
    (".subckt a X\nXN1 X Y c\n", "no .ends"),
    (".ends\n", "outside"),
    (".subckt a X\n.subckt b Y\n.ends\n", "inside"),
    ("+ X\n.subckt a X\n.ends\n", "nothing to continue"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(DrawnError, match=message):
        drawn.read_subckts(text, "case")


def test_flat_tiles_expand_subcells_and_skip_the_sized_ones():
    tiles = dict(drawn.flat_tiles("pwell_network"))
    assert "XM1" in tiles
    assert "XLS/XN1" in tiles
    assert "XM1" not in dict(drawn.flat_tiles("pwell_network", skip={("pwell_network", "XM1")}))
    with pytest.raises(DrawnError, match="no cell nokit_cell"):
        drawn.flat_tiles("nokit_cell")


def test_cell_area_is_the_sum_of_its_tile_boxes():
    # driver_md: one pfet and one nfet tile
    _, instances = drawn.cell("driver_md")
    hand = 0.0
    for instance in instances:
        match = drawn.cells.TILE_NAME.match(instance.cell)
        device = drawn.cells.TILE_DEVICES[match.group(1)]
        hand += area.switch_area_um2(device, int(match.group(2)), drawn.um_value(match.group(3)),
                                     drawn.um_value(match.group(4)))
    assert drawn.cell_area_um2("driver_md") == pytest.approx(hand)
    assert len(instances) == 2


def test_unknown_tile_fails():
    with pytest.raises(DrawnError, match="nokit"):
        drawn.tile_box_nm("switch_nokit_nf1_w1_l0p5")


# reservoir

def test_reservoir_reaches_the_capacitance_with_the_fewest_units():
    unit = area.mim_unit_f(20)
    for units in (4, 13, 49, 67):
        tile, capacitance = drawn.reservoir(units * unit * 0.999, 20)
        pattern, _, _ = drawn.mim_pattern(tile)
        count = sum(len(row) for row in pattern)
        assert capacitance == pytest.approx(count * unit)
        assert count >= units and capacitance >= units * unit * 0.999
        rows, columns = len(pattern), len(pattern[0])
        assert rows <= columns <= area.TIED_ASPECT * rows
        assert tile.endswith(mim.NO_RING_SUFFIX)
        assert (rows - 1) * columns < units
    # just past a whole number of units takes one more
    _, above = drawn.reservoir(49 * unit * 1.001, 20)
    assert above > 49 * unit


def test_reservoir_refuses_a_non_positive_value():
    with pytest.raises(DrawnError):
        drawn.reservoir(0.0, 20)


# the table of cell-bench figures

def test_figures_are_read_by_corner_bench_and_figure():
    figures = drawn.load_figures(CASES / "figures_good.csv")
    assert figures.value("ss_85", "window", "vx_on_mb_v") == 2.9
    assert figures.value("tt_27", "window", "vx_on_mb_v") == 2.4
    assert figures.corners == ["ss_85", "tt_27"]
    with pytest.raises(DrawnError, match="no doubler.vddg_settled_v at ss_85"):
        figures.value("ss_85", "doubler", "vddg_settled_v")


@pytest.mark.parametrize("case, message", [
    ("figures_garbled.csv", "not a number"), ("figures_header.csv", "header"), ("figures_twice.csv", "twice"),
    ("figures_short.csv", "fields"), ("figures_nan.csv", "not finite"), ("none.csv", "cannot be read"),
])
def test_bad_figure_tables_fail(case, message):
    with pytest.raises(DrawnError, match=message):
        drawn.load_figures(CASES / case)


# the cells follow the sizes

def test_cells_and_benches_name_the_sized_tiles():
    sizes = tomllib.loads(SIZES.read_text())
    tiles = {"mls": f"switch_n5_nf{sizes['mls']['nf']}_w10_l0p5", "mb": f"switch_p5_nf{sizes['mb']['nf']}_w10_l0p5",
             "m1": f"isolated_n5_nf{sizes['m1']['nf']}_w10_l0p5_sel", "md": f"switch_n5_nf{sizes['md']['nf']}_w5_l0p5"}
    assert drawn.instance_cell("pwell_network", "XM1") == tiles["m1"]
    assert drawn.instance_cell("vddg_doubler", "XRES") == sizes["vddg_reservoir"]["tile"]
    assert drawn.instance_cell("sido_stage", "XMD") == tiles["md"]
    assert drawn.instance_cell("sido_stage", "XRD") == sizes["md"]["series"]
    for bench in ("window", "pwell"):
        assert drawn.bench_tile(bench, "xrd") == sizes["md"]["series"], bench
    for bench, switches in (("window", "mls m1 mb md"), ("drivers", "mls m1 mb md"), ("default", "mls m1 mb md"),
                            ("pwell", "mls mb md"), ("doubler", "m1")):
        for switch in switches.split():
            assert drawn.bench_tile(bench, f"x{switch}") == tiles[switch], (bench, switch)


def test_pwell_bench_sums_every_finger_of_m1():
    sizes = tomllib.loads(SIZES.read_text())
    text = Path("benches/cells/pwell.sp").read_text()
    assert f"let m1_fingers = {sizes['m1']['nf']}\n" in text
