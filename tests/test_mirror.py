"""Tests of the current_mirror generator, its netlist writer and the GDS that Magic writes."""

import math

import klayout.db as kdb
import pytest

from medwell.cells import BIAS_MIRROR
from medwell.primitives import mirror, netlist

from tiles import assert_builds_nothing, assert_ports_agree, assert_refused, built_layouts, region

GOOD = dict(BIAS_MIRROR)

ENTRIES = {
    "build_mirror": lambda p: mirror.build_mirror(**p),
    "mirror_subckt": lambda p: netlist.mirror_subckt(**p),
}

# (changed parameters, what the message must name)
REFUSED = {
    "device_other": (dict(device="nfet_01v8_lvt"), ["device='nfet_01v8_lvt'", "nfet_01v8"]),
    "device_unknown": (dict(device="nokit_nfet"), ["device='nokit_nfet'"]),
    "inputs_zero": (dict(inputs=0), ["inputs=0", "minimum of 1"]),
    "outputs_zero": (dict(outputs=0), ["outputs=0", "minimum of 1"]),
    "outputs_text": (dict(outputs="4"), ["outputs='4'", "whole number"]),
    "both_odd": (dict(outputs=3), ["inputs=1 and outputs=3", "common centroid"]),
    "both_odd_larger": (dict(inputs=3, outputs=5), ["inputs=3 and outputs=5", "common centroid"]),
    "nf_zero": (dict(nf=0), ["nf=0", "minimum of 1"]),
    "wf_below_bins": (dict(wf=0.415), ["wf=0.415", "0.42 to 1010 um", "model bins"]),
    "wf_below_bands": (dict(wf=1.675), ["wf=1.675", "1.68 um", "met2 bands"]),
    "wf_above_reach": (dict(wf=27.575), ["wf=27.575", "maximum of 27.57 um", "LU.2"]),
    "l_below_bins": (dict(l=0.145), ["l=0.145", "0.15 to 20.2 um", "model bins"]),
    "l_above_bins": (dict(l=20.205), ["l=20.205", "0.15 to 20.2 um", "model bins"]),
    "l_at_bin_end": (dict(l=20.2), ["l=20.2", "0.15 to 20.2 um", "upper end excluded"]),
    "l_off_grid": (dict(l=16.0025), ["l=16.0025", "5 nm grid"]),
    "wf_nan": (dict(wf=math.nan), ["wf=nan"]),
}

# just inside the limits: (parameters, cell name)
INSIDE = {
    "least": (dict(wf=1.68, l=0.15), "current_mirror_n_1to4_nf2_w1p68_l0p15"),
    "longest": (dict(l=20.195), "current_mirror_n_1to4_nf2_w2_l20p195"),
    "widest": (dict(wf=27.57), "current_mirror_n_1to4_nf2_w27p57_l16"),
    "odd_outputs": (dict(inputs=2, outputs=3, nf=4), "current_mirror_n_2to3_nf4_w2_l16"),
    "one_finger": (dict(nf=1), "current_mirror_n_1to4_nf1_w2_l16"),
    "three_fingers": (dict(nf=3, l=0.5), "current_mirror_n_1to4_nf3_w2_l0p5"),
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


@pytest.mark.parametrize("case", ["inputs_zero", "both_odd", "nf_zero", "wf_below_bins", "l_above_bins"])
def test_refused_cell_writes_nothing(monkeypatch, tmp_path, case):
    params = {**GOOD, **REFUSED[case][0]}
    assert_builds_nothing(monkeypatch, tmp_path, "mirror",
                          lambda: mirror.build_mirror(**params), lambda: netlist.mirror_subckt(**params))


# arrangement
@pytest.mark.parametrize("inputs, outputs", [(1, 4), (1, 2), (2, 3), (2, 8), (3, 4), (4, 1), (2, 2)])
def test_arrangement_is_common_centroid(inputs, outputs):
    order = mirror.arrangement(inputs, outputs)
    assert order.count("IN") == inputs and order.count("OUT") == outputs
    assert order == order[::-1]


def test_arrangement_of_the_bias_mirror():
    assert mirror.arrangement(1, 4) == ["OUT", "OUT", "IN", "OUT", "OUT"]


def test_inputs_spread_among_outputs():
    assert "".join(unit[0] for unit in mirror.arrangement(2, 8)) == "OOIOOOOIOO"
    assert "".join(unit[0] for unit in mirror.arrangement(4, 4)) == "IOIOOIOI"


def test_columns_of_the_bias_mirror():
    params = mirror.check_params(**BIAS_MIRROR)
    assert mirror.column_nets(params) == ["S", "S", "OUT", "S", "OUT", "S", "IN", "S", "OUT", "S", "OUT", "S", "S"]


def test_one_finger_units_break_the_diffusion_symmetrically():
    params = mirror.check_params(1, 4, 1, 2, 16)
    text = " ".join("|" if kind == mirror.BREAK else net for kind, net in mirror.row_tokens(params))
    assert text == "S DUMMY S OUT OUT OUT S | S IN IN | S OUT OUT OUT S DUMMY S"


@pytest.mark.parametrize("inputs, outputs, nf", [(1, 4, 1), (1, 4, 2), (1, 4, 3), (2, 3, 1), (2, 2, 1), (3, 4, 1),
                                                 (2, 8, 3), (4, 1, 2)])
def test_gates_stand_in_common_centroid(inputs, outputs, nf):
    params = mirror.check_params(inputs, outputs, nf, 2, 1)
    tokens = mirror.row_tokens(params)
    kinds = [kind for kind, _ in tokens]
    assert kinds == kinds[::-1]
    gates = [net for kind, net in tokens if kind == mirror.GATE]
    assert gates.count("IN") == inputs * nf and gates.count("OUT") == outputs * nf
    assert gates == gates[::-1]

    # columns and gates alternate within each stretch of diffusion
    for stretch in " ".join(kinds).split(mirror.BREAK):
        parts = stretch.split()
        assert parts[0] == parts[-1] == mirror.COLUMN
        assert all(part == (mirror.COLUMN if index % 2 == 0 else mirror.GATE) for index, part in enumerate(parts))

    # every gate lies between a source and its own drain
    for index, (kind, net) in enumerate(tokens):
        if kind == mirror.GATE:
            sides = {tokens[index - 1][1], tokens[index + 1][1]}
            assert sides == ({"S"} if net == "DUMMY" else {"S", net})


# netlist
def test_netlist_devices_and_ports():
    name, text = netlist.mirror_subckt(**BIAS_MIRROR)
    lines = text.splitlines()
    assert lines[1] == f".subckt {name} IN OUT S B"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 12
    assert all(device[5] == "sky130_fd_pr__nfet_01v8" and device[6:8] == ["L=16", "W=2"] for device in devices)
    assert sum(1 for device in devices if device[1:5] == ["IN", "IN", "S", "B"]) == 2
    assert sum(1 for device in devices if device[1:5] == ["OUT", "IN", "S", "B"]) == 8
    assert sum(1 for device in devices if device[1:5] == ["S", "S", "S", "B"]) == 2
    assert "m=" not in text


def test_layout_and_netlist_agree_on_ports():
    assert_ports_agree(mirror.build_mirror(**BIAS_MIRROR), netlist.mirror_subckt(**BIAS_MIRROR))


# GDS written by Magic
@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return built_layouts(tmp_path_factory.mktemp("mirror"), ["mirror"])["mirror"]


def test_gates_are_plain_1v8(layout):
    gates = (region(layout, "poly") & region(layout, "diff")).merged()
    assert gates.count() == 12
    sizes = sorted({(round(p.bbox().width() * layout.dbu, 3), round(p.bbox().height() * layout.dbu, 3))
                    for p in gates.each()})
    assert sizes == [(16.0, 2.0)]
    assert (gates & region(layout, "hvi")).is_empty()
    assert (gates & region(layout, "lvtn")).is_empty()
    assert region(layout, "nwell").is_empty()


def test_row_sits_in_a_closed_tap_ring(layout):
    tap = region(layout, "tap")
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    assert (region(layout, "diff") - hole).is_empty()
