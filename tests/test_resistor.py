"""Tests of the resistor_string generator, its netlist writer and the GDS that Magic writes."""

import math

import klayout.db as kdb
import pytest

from medwell.cells import RESISTOR_STRING
from medwell.primitives import netlist, resistor
from medwell.tech.layers import GDS

from tiles import assert_builds_nothing, assert_ports_agree, assert_refused, built_layouts, region

GOOD = dict(units=4, w=0.35, l=10)

ENTRIES = {
    "build_string": lambda p: resistor.build_string(**p),
    "resistor_subckt": lambda p: netlist.resistor_subckt(**p),
}

# (changed parameters, what the message must name)
REFUSED = {
    "units_zero": (dict(units=0), ["units=0", "minimum of 1"]),
    "units_negative": (dict(units=-2), ["units=-2", "minimum of 1"]),
    "units_text": (dict(units="8"), ["units='8'", "whole number"]),
    "units_float": (dict(units=8.0), ["units=8.0", "whole number"]),
    "units_bool": (dict(units=True), ["units=True", "whole number"]),
    "w_not_kit": (dict(w=0.5), ["w=0.5", "not a width of the kit", "0.35", "5.73"]),
    "w_between_kit": (dict(w=0.355), ["w=0.355", "not a width of the kit"]),
    "w_off_grid": (dict(w=0.3502), ["w=0.3502", "5 nm grid"]),
    "w_nan": (dict(w=math.nan), ["w=nan"]),
    "l_below": (dict(l=0.505), ["l=0.505", "minimum of 0.51 um"]),
    "l_zero": (dict(l=0), ["l=0", "minimum of 0.51 um"]),
    "l_off_grid": (dict(l=10.0025), ["l=10.0025", "5 nm grid"]),
    "l_text": (dict(l="10"), ["l='10'", "not a number"]),
}

# just inside the limits: (parameters, cell name)
INSIDE = {
    "one_unit": (dict(units=1), "resistor_string_n1_w0p35_l10"),
    "shortest": (dict(l=0.51), "resistor_string_n4_w0p35_l0p51"),
    "widest": (dict(w=5.73), "resistor_string_n4_w5p73_l10"),
    "odd_units": (dict(units=5, w=0.69), "resistor_string_n5_w0p69_l10"),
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


@pytest.mark.parametrize("case", ["units_zero", "w_not_kit", "l_below"])
def test_refused_cell_writes_nothing(monkeypatch, tmp_path, case):
    params = {**GOOD, **REFUSED[case][0]}
    assert_builds_nothing(monkeypatch, tmp_path, "res",
                          lambda: resistor.build_string(**params), lambda: netlist.resistor_subckt(**params))


# netlist
def test_library_instance_netlist():
    name, text = netlist.resistor_subckt(**RESISTOR_STRING)
    lines = text.splitlines()
    assert name == "resistor_string_n8_w0p35_l50"
    assert lines[1] == f".subckt {name} A T1 T2 T3 T4 T5 T6 T7 B SUB"
    devices = [line.split() for line in lines if line.startswith("X")]
    model = "sky130_fd_pr__res_xhigh_po_0p35"
    chain = ["A", "T1", "T2", "T3", "T4", "T5", "T6", "T7", "B"]
    assert devices[:8] == [[f"XR{unit}", chain[unit], chain[unit + 1], "SUB", model, "l=50"] for unit in range(8)]
    assert devices[8:] == [["XD0", "SUB", "SUB", "SUB", model, "l=50"], ["XD1", "SUB", "SUB", "SUB", model, "l=50"]]
    assert "m=" not in text.lower()


@pytest.mark.parametrize("w, suffix", [(0.35, "0p35"), (0.69, "0p69"), (1.41, "1p41"), (2.85, "2p85"), (5.73, "5p73")])
def test_model_follows_width(w, suffix):
    _, text = netlist.resistor_subckt(2, w, 3)
    devices = [line.split()[4:] for line in text.splitlines() if line.startswith("X")]
    assert devices == [[f"sky130_fd_pr__res_xhigh_po_{suffix}", "l=3"]] * 4


@pytest.mark.parametrize("units", [1, 2, 5, 8])
def test_layout_and_netlist_agree_on_ports(units):
    assert_ports_agree(resistor.build_string(units, 0.35, 10), netlist.resistor_subckt(units, 0.35, 10))


# GDS written by Magic
@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return built_layouts(tmp_path_factory.mktemp("resistor"), ["res"])["res"]


def test_ten_segments_of_the_netlist_size(gds):
    # the kit's marker spans l, from the front end of one slot licon to the other
    markers = sorted((box.width(), box.height()) for box in (p.bbox() for p in region(gds, "poly_res").each()))
    assert markers == [(350, 50_000)] * 10
    assert (region(gds, "poly_res") - region(gds, "urpm")).is_empty()
    assert (region(gds, "poly_res") - region(gds, "psdm")).is_empty()
    assert (region(gds, "poly_res") - region(gds, "npc")).is_empty()


def test_one_slot_licon_per_head(gds):
    poly = region(gds, "poly")
    slots = [p.bbox() for p in (region(gds, "licon1") & poly).each()]
    assert len(slots) == 20
    assert {(box.width(), box.height()) for box in slots} == {(190, 2000)}


def test_ports_on_met1(gds):
    index = gds.find_layer(*GDS["met1_label"])
    assert index is not None
    texts = {text.string: kdb.Point(text.x, text.y)
             for text in kdb.Texts(gds.top_cell().begin_shapes_rec(index)).each()}
    assert sorted(texts) == sorted(resistor.port_names(8))
    metal = region(gds, "met1")
    for name, point in texts.items():
        assert not metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty(), name


def test_taps_alternate_ends(gds):
    index = gds.find_layer(*GDS["met1_label"])
    texts = {text.string: text.y for text in kdb.Texts(gds.top_cell().begin_shapes_rec(index)).each()}
    middle = region(gds, "poly_res").bbox().center().y
    above = [name for name in ("T1", "T2", "T3", "T4", "T5", "T6", "T7") if texts[name] > middle]
    assert above == ["T1", "T3", "T5", "T7"]
    assert texts["A"] < middle and texts["B"] < middle


def test_substrate_ring_encloses_the_row(gds):
    tap = region(gds, "tap")
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    inside = kdb.Region(kdb.Polygon(list(ring.each_point_hull()))) - tap
    assert (region(gds, "poly") - inside).is_empty()
    assert region(gds, "nwell").is_empty() and region(gds, "diff").is_empty()
