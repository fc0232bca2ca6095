"""Tests of the pnp_array generator, its netlist writer and the GDS that Magic writes."""

import math

import klayout.db as kdb
import pytest

import medwell.cells
from medwell import build
from medwell.primitives import netlist, pnp
from medwell.primitives.params import ParameterError
from medwell.tech.layers import GDS

from tiles import assert_builds_nothing, assert_ports_agree, assert_refused

GOOD = dict(emitter=0.68, ratio=8)
MODEL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"

ENTRIES = {
    "build_pnp_array": lambda p: pnp.build_pnp_array(**p),
    "pnp_subckt": lambda p: netlist.pnp_subckt(**p),
}

# (changed parameters, what the message must name)
REFUSED = {
    "emitter_no_model": (dict(emitter=1.0), ["emitter=1.0", "0.68 and 3.40"]),
    "emitter_just_above": (dict(emitter=0.685), ["emitter=0.685", "no kit model"]),
    "emitter_just_below": (dict(emitter=3.395), ["emitter=3.395", "no kit model"]),
    "emitter_zero": (dict(emitter=0), ["emitter=0"]),
    "emitter_off_grid": (dict(emitter=0.6802), ["emitter=0.6802", "5 nm grid"]),
    "emitter_text": (dict(emitter="0.68"), ["emitter='0.68'", "not a number"]),
    "emitter_nan": (dict(emitter=math.nan), ["emitter=nan"]),
    "ratio_zero": (dict(ratio=0), ["ratio=0", "minimum of 1"]),
    "ratio_four": (dict(ratio=4), ["ratio=4", "3 x 3 common centroid"]),
    "ratio_seven": (dict(ratio=7), ["ratio=7", "ratio=8"]),
    "ratio_nine": (dict(ratio=9), ["ratio=9", "ratio=8"]),
    "ratio_twentyfour": (dict(ratio=24), ["ratio=24", "3 x 3"]),
    "ratio_float": (dict(ratio=8.0), ["ratio=8.0", "whole number"]),
    "ratio_bool": (dict(ratio=True), ["ratio=True", "whole number"]),
}

INSIDE = {
    "small": (dict(emitter=0.68), "pnp_array_w0p68_1to8"),
    "large": (dict(emitter=3.4), "pnp_array_w3p4_1to8"),
}


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("case", REFUSED)
def test_parameter_refused(entry, case):
    changes, words = REFUSED[case]
    assert_refused(ENTRIES[entry], {**GOOD, **changes}, words)


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("case", INSIDE)
def test_parameter_inside_passes(entry, case):
    changes, name = INSIDE[case]
    assert ENTRIES[entry]({**GOOD, **changes})[0] == name


@pytest.mark.parametrize("case", ["emitter_no_model", "ratio_zero", "ratio_four"])
def test_refused_cell_writes_nothing(monkeypatch, tmp_path, case):
    params = {**GOOD, **REFUSED[case][0]}
    assert_builds_nothing(monkeypatch, tmp_path, "pnp",
                          lambda: pnp.build_pnp_array(**params), lambda: netlist.pnp_subckt(**params))


def test_refusing_netlist_writer_alone_writes_nothing(monkeypatch, tmp_path):
    cell = (lambda: pnp.build_pnp_array(**GOOD), lambda: netlist.pnp_subckt(emitter=0.68, ratio=4))
    monkeypatch.setitem(medwell.cells.CELLS, "pnp", cell)
    with pytest.raises(ParameterError):
        build.build_cell("pnp", tmp_path)
    assert list(tmp_path.rglob("*")) == []


# netlist
def test_netlist_units_and_terminal_order():
    name, text = netlist.pnp_subckt(**GOOD)
    lines = text.splitlines()
    assert lines[1] == f".subckt {name} E1 E8 B C"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert devices[0] == ["XQ0", "C", "B", "E1", MODEL]
    assert [device[1:] for device in devices[1:]] == [["C", "B", "E8", MODEL]] * 8
    assert len({device[0] for device in devices}) == 9
    assert "m=" not in text.lower()


def test_large_emitter_model():
    _, text = netlist.pnp_subckt(emitter=3.4, ratio=8)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [device[-1] for device in devices] == ["sky130_fd_pr__pnp_05v5_W3p40L3p40"] * 9


def test_layout_and_netlist_agree_on_ports():
    assert_ports_agree(pnp.build_pnp_array(**GOOD), netlist.pnp_subckt(**GOOD))


# GDS through Magic
@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("pnp")
    params = dict(emitter=3.4, ratio=8)
    large = (lambda: pnp.build_pnp_array(**params), lambda: netlist.pnp_subckt(**params))
    cells = dict(medwell.cells.CELLS, pnp_large=large)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(build, "CELLS", cells)
        assert build.main(["--out", str(out), "--jobs", "1", "pnp", "pnp_large"]) == 0
    return {key: out / "gds" / f"{name}.gds"
            for key, name in (("small", "pnp_array_w0p68_1to8"), ("large", "pnp_array_w3p4_1to8"))}


def region(layout, top, name):
    number, datatype = GDS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("key, side", [("small", 680), ("large", 3400)])
def test_nine_units_each_one_emitter_in_its_own_marked_well(gds, key, side):
    layout = kdb.Layout()
    layout.read(str(gds[key]))
    top = layout.top_cells()[0]
    wells = list(region(layout, top, "nwell").each())
    emitters = region(layout, top, "diff")
    marker = region(layout, top, "pnpid")
    assert len(wells) == 9
    for well in wells:
        inside = [piece for piece in emitters.each() if well.bbox().contains(piece.bbox().center())]
        assert len(inside) == 1
        assert (inside[0].bbox().width(), inside[0].bbox().height()) == (side, side)
        assert (kdb.Region(well) - marker).is_empty()


def test_pins_on_their_metals(gds):
    layout = kdb.Layout()
    layout.read(str(gds["small"]))
    top = layout.top_cells()[0]
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            found.setdefault(text.string, set()).add(info.layer)
    assert found == {"E1": {70}, "E8": {69}, "B": {68}, "C": {68}}


def test_e1_drops_onto_the_middle_unit(gds):
    layout = kdb.Layout()
    layout.read(str(gds["small"]))
    top = layout.top_cells()[0]
    cuts = list(region(layout, top, "via2").each())
    middle = region(layout, top, "nwell").bbox().center()
    assert len(cuts) == 1
    assert cuts[0].bbox().center() == middle
