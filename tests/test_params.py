"""Parameter checks of the switch and ring generators and of their netlist writers."""

import math
from functools import partial

import pytest

import medwell.cells
from medwell import build
from medwell.export import ExportError
from medwell.primitives import netlist, rings, switch
from medwell.primitives.params import ParameterError

NMOS, PMOS = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
GOOD = dict(device=NMOS, nf=1, wf=0.42, l=0.5)

# entry points, each taking the full parameter set
SWITCH_ENTRIES = {
    "switch_n5": lambda p: switch.switch_n5(p["nf"], p["wf"], p["l"]),
    "switch_p5": lambda p: switch.switch_p5(p["nf"], p["wf"], p["l"]),
    "build_switch": lambda p: switch.build_switch(p["device"], p["nf"], p["wf"], p["l"]),
    "switch_subckt": lambda p: netlist.switch_subckt(p["device"], p["nf"], p["wf"], p["l"]),
}
DEVICE_ENTRIES = ("build_switch", "switch_subckt")
RING_ENTRIES = {
    "build_ring": lambda p: rings.build_ring(p["kind"], p["width"], p["height"]),
    "ring_subckt": lambda p: netlist.ring_subckt(p["kind"], p["width"], p["height"]),
}

# the widest finger keeps its centre within 15 um of the ring (LU.2), 10 nm to spare:
# 2 * (15 - 0.51 gate bar poly - 0.7 ring margin) - 0.01 = 27.57 um
WIDEST = 27.57

# (changed parameters, what the message must name)
SWITCH_CASES = {
    "nf_zero": (dict(nf=0), ["nf=0", "minimum of 1"]),
    "nf_fraction": (dict(nf=1.5), ["nf=1.5", "whole number"]),
    "nf_bool": (dict(nf=True), ["nf=True", "whole number"]),
    "wf_below": (dict(wf=0.415), ["wf=0.415", "minimum of 0.42 um"]),
    "l_below": (dict(l=0.495), ["l=0.495", "minimum of 0.5 um"]),
    "wf_off_grid": (dict(wf=0.4225), ["wf=0.4225", "5 nm grid"]),
    "l_off_grid": (dict(l=0.5025), ["l=0.5025", "5 nm grid"]),
    "wf_text": (dict(wf="abc"), ["wf='abc'", "not a number"]),
    "wf_number_as_text": (dict(wf="0.42"), ["wf='0.42'", "not a number"]),
    "device_1v8": (dict(device="nfet_01v8"), ["device='nfet_01v8'", NMOS, PMOS]),
    "device_unknown": (dict(device="nokit_nfet"), ["device='nokit_nfet'", NMOS, PMOS]),
    "wf_above": (dict(wf=27.575), ["wf=27.575", f"maximum of {WIDEST:g} um"]),
    "wf_below_straps": (dict(nf=2, wf=1.155), ["wf=1.155", "1.16 um", "nf > 1"]),
    "wf_straps_without_vias": (dict(nf=2, wf=1.12), ["wf=1.12", "1.16 um", "via2"]),
    "wf_nan": (dict(wf=math.nan), ["wf=nan"]),
    "wf_inf": (dict(wf=math.inf), ["wf=inf"]),
    "wf_bool": (dict(wf=True), ["wf=True"]),
}

# just inside the limits: (parameters, cell name after the prefix)
SWITCH_INSIDE = {
    "least": (dict(nf=1, wf=0.42, l=0.5), "nf1_w0p42_l0p5"),
    "least_strapped": (dict(nf=2, wf=1.16, l=0.5), "nf2_w1p16_l0p5"),
    "widest": (dict(nf=1, wf=WIDEST, l=0.5), "nf1_w27p57_l0p5"),
}

GOOD_RING = dict(kind="ptap_ring", width=5, height=5)
RING_CASES = {
    "kind_unknown": (dict(kind="ring"), ["kind='ring'", "nwell_ring", "ptap_ring"]),
    "width_below": (dict(width=0.335), ["width=0.335", "minimum of 0.34 um"]),
    "height_below": (dict(height=0.335), ["height=0.335", "minimum of 0.34 um"]),
    "width_off_grid": (dict(width=0.3425), ["width=0.3425", "5 nm grid"]),
    "height_text": (dict(height="abc"), ["height='abc'", "not a number"]),
    "width_nan": (dict(width=math.nan), ["width=nan"]),
    "width_bool": (dict(width=True), ["width=True"]),
}


def switch_params():
    cases = []
    for case, (changes, words) in SWITCH_CASES.items():
        for entry in SWITCH_ENTRIES:
            if "device" in changes and entry not in DEVICE_ENTRIES:
                continue
            cases.append(pytest.param(entry, changes, words, id=f"{entry}-{case}"))
    return cases


def ring_params():
    return [pytest.param(entry, changes, words,
                         id=f"{entry}-{case}")
            for case, (changes, words) in RING_CASES.items() for entry in RING_ENTRIES]


# bad switch parameters
@pytest.mark.parametrize("entry, changes, words", switch_params())
def test_switch_parameter_refused(entry, changes, words):
    with pytest.raises(ParameterError) as refused:
        SWITCH_ENTRIES[entry]({**GOOD, **changes})
    for word in words:
        assert word in str(refused.value)


@pytest.mark.parametrize("entry", SWITCH_ENTRIES)
@pytest.mark.parametrize("case", SWITCH_INSIDE)
def test_switch_parameter_inside_passes(entry, case):
    changes, suffix = SWITCH_INSIDE[case]
    device, prefix = (PMOS, "switch_p5") if entry == "switch_p5" else (NMOS, "switch_n5")
    assert SWITCH_ENTRIES[entry]({**GOOD, "device": device, **changes})[0] == f"{prefix}_{suffix}"


def test_p_device_inside_passes():
    assert switch.build_switch(PMOS, 1, 0.42, 0.5)[0] == "switch_p5_nf1_w0p42_l0p5"


# bad ring parameters
@pytest.mark.parametrize("entry, changes, words", ring_params())
def test_ring_parameter_refused(entry, changes, words):
    with pytest.raises(ParameterError) as refused:
        RING_ENTRIES[entry]({**GOOD_RING, **changes})
    for word in words:
        assert word in str(refused.value)


@pytest.mark.parametrize("entry", RING_ENTRIES)
@pytest.mark.parametrize("kind", rings.KINDS)
def test_ring_least_hole_passes(entry, kind):
    name = RING_ENTRIES[entry](dict(kind=kind, width=0.34, height=0.34))[0]
    assert name == f"{kind}_w0p34_h0p34"


# nothing is written for a refused cell
def switch_cell(params):
    args = (params["device"], params["nf"], params["wf"], params["l"])
    return partial(switch.build_switch, *args), partial(netlist.switch_subckt, *args)


def ring_cell(params):
    args = (params["kind"], params["width"], params["height"])
    return partial(rings.build_ring, *args), partial(netlist.ring_subckt, *args)


def refused_cells():
    cases = []
    for case, (changes, _) in SWITCH_CASES.items():
        cases.append(pytest.param(switch_cell({**GOOD, **changes}), ParameterError, id=case))
    for case, (changes, _) in RING_CASES.items():
        cases.append(pytest.param(ring_cell({**GOOD_RING, **changes}), ParameterError, id=case))

    # layout accepted but its netlist refused, and a netlist of another cell
    layout, _ = switch_cell(GOOD)
    _, bad_netlist = switch_cell({**GOOD, "wf": 0.415})
    _, other_netlist = switch_cell({**GOOD, "nf": 2, "wf": 1.16})
    cases.append(pytest.param((layout, bad_netlist), ParameterError, id="netlist_only"))
    cases.append(pytest.param((layout, other_netlist), ExportError, id="names_differ"))
    return cases


def stand_in_write_gds(cellname, objects, gds_path):
    """Leaves an empty GDS where Magic would, so a cell that gets this far shows up."""
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    gds_path.touch()
    return gds_path


@pytest.mark.parametrize("cell, error", refused_cells())
def test_refused_cell_writes_nothing(monkeypatch, tmp_path, cell, error):
    monkeypatch.setitem(medwell.cells.CELLS, "md", cell)
    monkeypatch.setattr(build, "write_gds", stand_in_write_gds)
    with pytest.raises(error):
        build.build_cell("md", tmp_path)
    assert list(tmp_path.rglob("*")) == []


def test_accepted_cell_writes(monkeypatch, tmp_path):
    monkeypatch.setitem(medwell.cells.CELLS, "md", switch_cell(GOOD))
    monkeypatch.setattr(build, "write_gds", stand_in_write_gds)
    build.build_cell("md", tmp_path)
    assert sorted(path.name for path in tmp_path.rglob("*.*")) == [
        "switch_n5_nf1_w0p42_l0p5.gds", "switch_n5_nf1_w0p42_l0p5.spice"]


def test_build_reports_refused_cell(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(medwell.cells.CELLS, "md", switch_cell({**GOOD, "nf": 0}))
    assert build.main(["--out", str(tmp_path), "--jobs", "1", "md"]) == 1
    assert "md: FAILED nf=0 is below the minimum of 1" in capsys.readouterr().err
    assert list(tmp_path.rglob("*")) == []
