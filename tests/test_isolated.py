"""Tests of the isolated_nfet generator, its netlist writer and the GDS that Magic writes."""

import math

import klayout.db as kdb
import pytest

from medwell.cells import ISOLATED_MIN, M1, PUMP_DIODE
from medwell.primitives import isolated, netlist
from medwell.primitives.isolated import Extra
from medwell.tech.layers import GDS

from tiles import assert_builds_nothing, assert_ports_agree, assert_refused, built_layouts, region

HV, LVT = "nfet_g5v0d10v5", "nfet_01v8_lvt"
GOOD = dict(device=HV, nf=2, wf=10, l=0.5, extras=(Extra("SA", "D", "S", "SEL", 5, 0.5),), tag="sel")

ENTRIES = {
    "build_isolated": lambda p: isolated.build_isolated(**p),
    "isolated_subckt": lambda p: netlist.isolated_subckt(**p),
}

# (changed parameters, what the message must name)
REFUSED = {
    "device_unknown": (dict(device="nokit_nfet"), ["device='nokit_nfet'", HV, LVT]),
    "device_not_isolated": (dict(device="pfet_g5v0d10v5"), ["device='pfet_g5v0d10v5'"]),
    "nf_zero": (dict(nf=0), ["nf=0", "minimum of 1"]),
    "nf_text": (dict(nf="2"), ["nf='2'", "whole number"]),
    "wf_below": (dict(nf=1, wf=0.415, extras=(), tag=""), ["wf=0.415", "minimum of 0.42 um"]),
    "lvt_wf_below": (dict(device=LVT, nf=1, wf=0.415, l=0.15, extras=(), tag=""),
                     ["wf=0.415", "minimum of 0.42 um"]),
    "lvt_l_below": (dict(device=LVT, nf=1, wf=1, l=0.145, extras=(), tag=""), ["l=0.145", "minimum of 0.15 um"]),
    "hv_l_below": (dict(l=0.495), ["l=0.495", "minimum of 0.5 um"]),
    "wf_off_grid": (dict(wf=10.0025), ["wf=10.0025", "5 nm grid"]),
    "l_off_grid": (dict(l=0.5025), ["l=0.5025", "5 nm grid"]),
    "wf_nan": (dict(wf=math.nan), ["wf=nan"]),
    "wf_above": (dict(wf=28.375), ["wf=28.375", "maximum of 28.37 um"]),
    "wf_below_straps": (dict(wf=1.155), ["wf=1.155", "1.16 um"]),
    "extra_twice": (dict(extras=(Extra("SA", "D", "S", "SEL", 5, 0.5), Extra("SA", "S", "D", "SEL", 5, 0.5))),
                    ["SA appears twice"]),
    "extra_named_finger": (dict(extras=(Extra("M0", "D", "S", "SEL", 5, 0.5),)), ["M0", "fingers"]),
    "extra_lower_case": (dict(extras=(Extra("sa", "D", "S", "SEL", 5, 0.5),)), ["'sa'"]),
    "extra_not_extra": (dict(extras=(("SA", "D", "S", "SEL", 5, 0.5),)), ["is not an Extra"]),
    "extra_on_dnw": (dict(extras=(Extra("SA", "D", "S", "DNW", 5, 0.5),)), ["s=DNW", "well port"]),
    "extra_on_sub": (dict(extras=(Extra("SA", "SUB", "S", "SEL", 5, 0.5),)), ["d=SUB", "well port"]),
    "extra_on_gate": (dict(extras=(Extra("SA", "D", "G", "SEL", 5, 0.5),)), ["g=G", "gate"]),
    "extra_bad_net": (dict(extras=(Extra("SA", "D", "S", "sel", 5, 0.5),)), ["s='sel'"]),
    "extra_wf_below": (dict(extras=(Extra("SA", "D", "S", "SEL", 0.415, 0.5),)), ["SA.wf=0.415"]),
    "extra_wf_above_row": (dict(extras=(Extra("SA", "D", "S", "SEL", 10.005, 0.5),)), ["SA.wf=10.005", "row"]),
    "extra_l_off_grid": (dict(extras=(Extra("SA", "D", "S", "SEL", 5, 0.5025),)), ["SA.l=0.5025", "5 nm grid"]),
    "extra_l_below_riser": (dict(device=LVT, l=0.15, extras=(Extra("SA", "D", "S", "SEL", 5, 0.395),)),
                            ["SA.l=0.395", "minimum of 0.4 um", "riser"]),
    "extras_on_one_finger": (dict(nf=1), ["nf > 1"]),
    "extras_without_tag": (dict(tag=""), ["tag=''", "needs a lower-case tag"]),
    "tag_without_extras": (dict(extras=()), ["tag='sel'", "only for a tile with extra devices"]),
    "too_many_nets": (dict(wf=3.415, extras=(Extra("SA", "D", "S", "SEL", 2, 0.5),)), ["3 nets", "2 met2 bands"]),
}

# just inside the limits: (parameters, cell name)
INSIDE = {
    "lvt_least": (dict(device=LVT, nf=1, wf=0.42, l=0.15, extras=(), tag=""), "isolated_lvt_nf1_w0p42_l0p15"),
    "hv_widest": (dict(nf=1, wf=28.37, extras=(), tag=""), "isolated_n5_nf1_w28p37_l0p5"),
    "extra_l_at_riser": (dict(device=LVT, nf=4, l=0.15, extras=(Extra("SA", "D", "S", "SEL", 5, 0.4),)),
                         "isolated_lvt_nf4_w10_l0p15_sel"),
    "extra_as_wide_as_row": (dict(extras=(Extra("SA", "D", "S", "SEL", 10, 0.5),)), "isolated_n5_nf2_w10_l0p5_sel"),
    "nets_fill_bands": (dict(wf=3.42, extras=(Extra("SA", "D", "S", "SEL", 2, 0.5),)), "isolated_n5_nf2_w3p42_l0p5_sel"),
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


@pytest.mark.parametrize("case", ["extras_on_one_finger", "wf_off_grid", "extra_twice"])
def test_refused_cell_writes_nothing(monkeypatch, tmp_path, case):
    params = {**GOOD, **REFUSED[case][0]}
    assert_builds_nothing(monkeypatch, tmp_path, "m1",
                          lambda: isolated.build_isolated(**params), lambda: netlist.isolated_subckt(**params))


# netlist
def test_m1_netlist_devices_and_ports():
    name, text = netlist.isolated_subckt(**M1)
    lines = text.splitlines()
    assert lines[1] == f".subckt {name} D G S SEL GMS PW DNW SUB"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 109
    assert all(device[4] == "PW" and device[5] == "sky130_fd_pr__nfet_g5v0d10v5" for device in devices)
    alone = ["ad=1.4", "as=1.4", "pd=10.56", "ps=10.56"]
    assert devices[-3:] == [
        ["XSA", "D", "S", "SEL", "PW", "sky130_fd_pr__nfet_g5v0d10v5", "L=0.5", "W=5", *alone],
        ["XSB", "S", "D", "SEL", "PW", "sky130_fd_pr__nfet_g5v0d10v5", "L=0.5", "W=5", *alone],
        ["XMS", "SEL", "GMS", "PW", "PW", "sky130_fd_pr__nfet_g5v0d10v5", "L=0.5", "W=5", *alone],
    ]
    assert sum(1 for device in devices[:106] if device[1:4] == ["D", "G", "S"]) == 53


def test_layout_and_netlist_agree_on_ports():
    for params in (M1, ISOLATED_MIN, PUMP_DIODE):
        assert_ports_agree(isolated.build_isolated(**params), netlist.isolated_subckt(**params))


# GDS written by Magic
@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return built_layouts(tmp_path_factory.mktemp("isolated"), ["m1", "iso_min", "pump_diode"])


def labels(layout):
    found = {}
    for name in ("met1_label", "met2_label", "met3_label"):
        index = layout.find_layer(*GDS[name])
        if index is not None:
            for text in kdb.Texts(layout.top_cell().begin_shapes_rec(index)).each():
                found[text.string] = (name.split("_")[0], kdb.Point(text.x, text.y))
    return found


def on(region_, point):
    return not region_.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty()


@pytest.mark.parametrize("key, flavour", [("m1", "hv"), ("iso_min", "hv"), ("pump_diode", "lv")])
def test_wells_and_implants(gds, key, flavour):
    layout = gds[key]
    dnwell, nwell = region(layout, "dnwell"), region(layout, "nwell")
    assert dnwell.count() == 1 and nwell.count() == 1
    assert next(nwell.each()).holes() == 1
    gates = (region(layout, "poly") & region(layout, "diff")).merged()
    assert (gates - dnwell).is_empty()
    assert (dnwell - nwell).count() == 1           # the p-well: deep n-well inside the n-well ring
    if flavour == "hv":
        assert (gates - region(layout, "hvi")).is_empty()
        assert region(layout, "lvtn").is_empty()
    else:
        assert (gates & region(layout, "hvi")).is_empty()
        assert (gates - region(layout, "lvtn")).is_empty()


@pytest.mark.parametrize("key", ["m1", "iso_min", "pump_diode"])
def test_well_ports_sit_on_their_rings(gds, key):
    layout = gds[key]
    found = labels(layout)
    tap, dnwell, nwell = region(layout, "tap"), region(layout, "dnwell"), region(layout, "nwell")
    pwell_tap = (tap & dnwell) - nwell
    ntap = tap & nwell
    sub_tap = tap - nwell - dnwell
    for port, ring in (("PW", pwell_tap), ("DNW", ntap), ("SUB", sub_tap)):
        metal, point = found[port]
        assert metal == "met1"
        assert on(ring, point), port


def test_m1_ports_and_devices(gds):
    layout = gds["m1"]
    found = labels(layout)
    assert {port: metal for port, (metal, _) in found.items()} == {
        "D": "met3", "S": "met3", "G": "met1", "SEL": "met2", "GMS": "met2", "PW": "met1", "DNW": "met1",
        "SUB": "met1"}
    gates = (region(layout, "poly") & region(layout, "diff")).merged()
    heights = sorted(round(polygon.bbox().height() * layout.dbu, 3) for polygon in gates.each())
    assert heights == [5.0] * 3 + [10.0] * 106
    assert all(round(polygon.bbox().width() * layout.dbu, 3) == 0.5 for polygon in gates.each())
    assert found["D"][1].y > found["S"][1].y


# junction geometry: a 0.28 um column, whole at a row's end, half where two fingers share it
def geometry(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return dict(token.split("=") for token in line.split()[8:])


def test_junction_geometry_of_a_four_finger_row():
    text = netlist.switch_subckt(HV, 4, 5, 0.5)[1]
    # 0.28 * 5 = 1.4 um2 and 2 * (0.28 + 5) = 10.56 um for an end column, half of each inside
    assert geometry(text, "XM0") == {"ad": "0.7", "as": "1.4", "pd": "5.28", "ps": "10.56"}
    assert geometry(text, "XM1") == {"ad": "0.7", "as": "0.7", "pd": "5.28", "ps": "5.28"}
    assert geometry(text, "XM3") == {"ad": "1.4", "as": "0.7", "pd": "10.56", "ps": "5.28"}


def test_junction_geometry_follows_the_rows():
    # M1 folds 106 fingers into two rows of 53, so XM53 starts the second row with its first node
    # (S, an odd finger) on the row's end column, and XM52 ends the first row on its drain
    text = netlist.isolated_subckt(**M1)[1]
    assert geometry(text, "XM52") == {"ad": "2.8", "as": "1.4", "pd": "20.56", "ps": "10.28"}
    assert geometry(text, "XM53") == {"ad": "2.8", "as": "1.4", "pd": "20.56", "ps": "10.28"}
    assert geometry(text, "XM54") == {"ad": "1.4", "as": "1.4", "pd": "10.28", "ps": "10.28"}
