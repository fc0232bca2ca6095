"""Tests of the matched_pair generator, its netlist writer and the GDS that Magic writes."""

import math

import klayout.db as kdb
import pytest

import medwell.cells
from medwell import build
from medwell.cells import PAIR
from medwell.primitives import netlist, pair
from medwell.primitives.params import ParameterError

from tiles import assert_builds_nothing, assert_ports_agree, assert_refused, built_layouts, region

N, P = "nfet_01v8", "pfet_01v8"
GOOD = dict(device=N, nf=4, wf=4, l=1)

ENTRIES = {
    "build_pair": lambda p: pair.build_pair(**p),
    "pair_subckt": lambda p: netlist.pair_subckt(**p),
}

# the widest finger keeps its centre within 15 um of the ring (LU.2), as for the switch tiles
WIDEST = 27.57

# (changed parameters, what the message must name)
REFUSED = {
    "device_unknown": (dict(device="nokit_nfet"), ["device='nokit_nfet'", N, P]),
    "device_5v": (dict(device="nfet_g5v0d10v5"), ["device='nfet_g5v0d10v5'"]),
    "device_lvt": (dict(device="nfet_01v8_lvt"), ["device='nfet_01v8_lvt'"]),
    "nf_zero": (dict(nf=0), ["nf=0", "minimum of 1"]),
    "nf_odd": (dict(nf=3), ["nf=3", "common-centroid", "multiple of 4"]),
    "nf_two": (dict(nf=2), ["nf=2", "common-centroid"]),
    "nf_six": (dict(nf=6), ["nf=6", "common-centroid"]),
    "nf_above": (dict(nf=20), ["nf=20", "maximum of 16"]),
    "nf_text": (dict(nf="4"), ["nf='4'", "whole number"]),
    "nf_bool": (dict(nf=True), ["nf=True", "whole number"]),
    "wf_below_bins": (dict(wf=0.415), ["wf=0.415", "model bins", "0.42 to 1010 um"]),
    "l_below_bins": (dict(l=0.145), ["l=0.145", "model bins", "0.15 to 20.2 um"]),
    "l_above_bins": (dict(l=20.205), ["l=20.205", "model bins", "0.15 to 20.2 um"]),
    "l_at_bin_end": (dict(l=20.2), ["l=20.2", "0.15 to 20.2 um", "upper end excluded"]),
    "wf_below_bands": (dict(wf=1.675), ["wf=1.675", "1.68 um", "met2 bands"]),
    "wf_bands_without_via": (dict(wf=1.62), ["wf=1.62", "1.68 um", "met2 bands"]),
    "wf_above": (dict(wf=WIDEST + 0.005), [f"wf={WIDEST + 0.005:g}", f"maximum of {WIDEST:g} um"]),
    "wf_off_grid": (dict(wf=4.0025), ["wf=4.0025", "5 nm grid"]),
    "l_off_grid": (dict(l=1.0025), ["l=1.0025", "5 nm grid"]),
    "wf_nan": (dict(wf=math.nan), ["wf=nan"]),
    "l_text": (dict(l="1"), ["l='1'", "not a number"]),
}

# just inside the limits: (parameters, cell name)
INSIDE = {
    "least": (dict(nf=4, wf=1.68, l=0.15), "matched_pair_n_nf4_w1p68_l0p15"),
    "most": (dict(nf=16, wf=WIDEST, l=20.195), "matched_pair_n_nf16_w27p57_l20p195"),
    "p_signed_off": (dict(device=P, **PAIR), "matched_pair_p_nf8_w4_l1"),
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


@pytest.mark.parametrize("case", REFUSED)
def test_refused_cell_writes_nothing(monkeypatch, tmp_path, case):
    params = {**GOOD, **REFUSED[case][0]}
    assert_builds_nothing(monkeypatch, tmp_path, "pair_n",
                          lambda: pair.build_pair(**params), lambda: netlist.pair_subckt(**params))


def test_refused_netlist_writes_nothing(monkeypatch, tmp_path):
    cell = (lambda: pair.build_pair(**GOOD), lambda: netlist.pair_subckt(**{**GOOD, "nf": 6}))
    monkeypatch.setitem(medwell.cells.CELLS, "pair_n", cell)
    with pytest.raises(ParameterError):
        build.build_cell("pair_n", tmp_path)
    assert list(tmp_path.rglob("*")) == []


# netlist
def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("nf", [4, 8, 16])
def test_netlist_is_common_centroid(nf):
    lines = devices(netlist.pair_subckt(N, nf, 4, 1)[1])
    assert len(lines) == 2 * nf + 2
    gates = [line[2] for line in lines]
    assert gates[0] == gates[-1] == "S"
    first = [index for index, gate in enumerate(gates) if gate == "G1"]
    second = [index for index, gate in enumerate(gates) if gate == "G2"]
    assert len(first) == len(second) == nf
    assert sum(first) == sum(second)
    for line in lines:
        drain, gate, source = line[1:4]
        assert source == "S" and line[4] == "B"
        assert (drain, gate) in {("D1", "G1"), ("D2", "G2"), ("S", "S")}


def test_netlist_ports_and_model():
    name, text = netlist.pair_subckt(P, **PAIR)
    assert text.splitlines()[1] == f".subckt {name} D1 D2 G1 G2 S B"
    assert {line[5] for line in devices(text)} == {"sky130_fd_pr__pfet_01v8"}
    assert {(line[6], line[7]) for line in devices(text)} == {("L=1", "W=4")}
    assert " m=" not in text.lower()


def test_layout_and_netlist_agree_on_ports():
    for device in (N, P):
        ports = assert_ports_agree(pair.build_pair(device, **PAIR), netlist.pair_subckt(device, **PAIR))
        assert ports == ["D1", "D2", "G1", "G2", "S", "B"]


# GDS written by Magic
@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return built_layouts(tmp_path_factory.mktemp("pair"), ["pair_n", "pair_p"])


def gate_groups(layout):
    """Gate centres in x, grouped by where each gate's poly is contacted: below the row or above it.

    Every gate's poly ends 0.13 um past the diffusion; a contacted side reaches 0.51 um.
    """
    diff = region(layout, "diff")
    reach = round(0.3 / layout.dbu)
    below, above = [], []
    for poly in region(layout, "poly").each():
        piece = kdb.Region(poly)
        low = piece.bbox().bottom < diff.bbox().bottom - reach
        high = piece.bbox().top > diff.bbox().top + reach
        assert low != high, f"poly {piece.bbox()} is contacted on both sides or on neither"
        for gate in (piece & diff).each():
            box = gate.bbox()
            group = below if low else above
            group.append(box.center().x)
    return sorted(below), sorted(above)


@pytest.mark.parametrize("key", ["pair_n", "pair_p"])
def test_gates_are_common_centroid_with_end_dummies(gds, key):
    layout = gds[key]
    below, above = gate_groups(layout)
    gates = sorted(below + above)
    assert len(gates) == 2 * PAIR["nf"] + 2
    assert gates[0] in above and gates[-1] in above          # the dummies, contacted above
    second = [x for x in above if x not in (gates[0], gates[-1])]
    assert len(below) == len(second) == PAIR["nf"]
    assert sum(below) == sum(second)
    # the dummies sit at the same distance from the pair's centre
    assert gates[0] + gates[-1] == 2 * sum(below) // len(below)


@pytest.mark.parametrize("key", ["pair_n", "pair_p"])
def test_gate_sizes(gds, key):
    layout = gds[key]
    gates = (region(layout, "poly") & region(layout, "diff")).merged()
    sizes = {(round(g.bbox().width() * layout.dbu, 3), round(g.bbox().height() * layout.dbu, 3))
             for g in gates.each()}
    assert sizes == {(PAIR["l"], PAIR["wf"])}


@pytest.mark.parametrize("key, channel", [("pair_n", "n"), ("pair_p", "p")])
def test_wells_implants_and_ring(gds, key, channel):
    layout = gds[key]
    diff, tap, nwell = region(layout, "diff"), region(layout, "tap"), region(layout, "nwell")
    gates = region(layout, "poly") & diff
    assert region(layout, "hvi").is_empty() and region(layout, "lvtn").is_empty()
    assert (gates - diff).is_empty()
    assert tap.count() == 1 and next(tap.each()).holes() == 1
    assert (diff - kdb.Region(next(tap.each()).bbox())).is_empty()
    if channel == "n":
        assert nwell.is_empty()
        assert (diff - region(layout, "nsdm")).is_empty() and (tap - region(layout, "psdm")).is_empty()
    else:
        assert (diff - nwell).is_empty() and (tap - nwell).is_empty()
        assert (diff - region(layout, "psdm")).is_empty() and (tap - region(layout, "nsdm")).is_empty()
