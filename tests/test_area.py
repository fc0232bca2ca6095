"""Tests of medwell.sizing.area against the GDS that Magic writes and against hand calculations."""

import math
import os
import re
import shutil
from pathlib import Path

import pytest

import medwell.cells
from medwell.cells import FLYING_MIM, M1, M1_SELECTOR, MIM, tile_subckt
from medwell.primitives import isolated, mim, switch
from medwell.primitives.params import ParameterError
from medwell.sizing import area
from medwell.sizing.area import KitModelError
from medwell.tech.kit import MIM_MODEL_FILE, MIM_PARAMETER_FILES

from test_isolated import GOOD as ISOLATED_GOOD, REFUSED as ISOLATED_REFUSED
from test_params import GOOD as SWITCH_GOOD, SWITCH_CASES
from tiles import built_layouts

NMOS, PMOS = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

# the stage's tiles as medwell.cells builds them
STAGE = {
    "mls": (NMOS, 162, 10, 0.5),
    "mb": (PMOS, 66, 10, 0.5),
    "md_switch": (NMOS, 2, 5, 0.5),
    "md": (NMOS, 4, 5, 0.5),
}

# the HVI past a switch_n5 ring reaches 215 nm on three sides and 185 nm on the top in Magic's GDS
OVERSHOOT = area.SWITCH_HVI - area.ISOLATED_HVI

MIM_CELLS = {"mim": MIM, "mim_flying": FLYING_MIM}


def test_stage_table_matches_cells():
    for key, (_, nf, wf, l) in STAGE.items():
        assert medwell.cells.CELLS[key][0].keywords == dict(nf=nf, wf=wf, l=l)
    assert M1["device"] == NMOS and M1["extras"] == M1_SELECTOR


# against the built GDS
@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return built_layouts(tmp_path_factory.mktemp("area"), [*STAGE, "m1", *MIM_CELLS])


def gds_box(layout):
    box = layout.top_cell().bbox()
    assert layout.dbu == pytest.approx(0.001)
    return box.left, box.bottom, box.right, box.top


def assert_box_covers(ours, gds):
    """Our box reaches every edge of the GDS's and passes none by more than OVERSHOOT nm."""
    x0, y0, x1, y1 = ours
    g0, h0, g1, h1 = gds
    for beyond in (g0 - x0, h0 - y0, x1 - g1, y1 - h1):
        assert 0 <= beyond <= OVERSHOOT, (ours, gds)


@pytest.mark.parametrize("key", STAGE)
def test_switch_area_matches_gds(layouts, key):
    box = gds_box(layouts[key])
    gds_um2 = (box[2] - box[0]) * (box[3] - box[1]) / 1e6
    assert area.switch_area_um2(*STAGE[key]) == pytest.approx(gds_um2, rel=0.01)
    assert_box_covers(area.switch_box_nm(*STAGE[key]), box)


def test_isolated_area_matches_gds(layouts):
    box = gds_box(layouts["m1"])
    gds_um2 = (box[2] - box[0]) * (box[3] - box[1]) / 1e6
    assert area.isolated_area_um2(M1["nf"], M1["wf"], M1["l"]) == pytest.approx(gds_um2, rel=0.01)
    assert_box_covers(area.isolated_box_nm(M1["nf"], M1["wf"], M1["l"]), box)


@pytest.mark.parametrize("key", MIM_CELLS)
def test_mim_box_is_the_gds_box(layouts, key):
    assert area.mim_box_nm(**MIM_CELLS[key]) == gds_box(layouts[key])


# growth
@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_switch_area_grows_with_nf_and_wf(device):
    by_nf = [area.switch_area_um2(device, nf, 5) for nf in (1, 2, 4, 8, 16)]
    assert by_nf == sorted(set(by_nf))
    by_wf = [area.switch_area_um2(device, 4, wf) for wf in (2, 5, 10)]
    assert by_wf == sorted(set(by_wf))


@pytest.mark.parametrize("extras", [M1_SELECTOR, ()])
def test_isolated_area_grows_with_nf(extras):
    by_nf = [area.isolated_area_um2(nf, 10, extras=extras) for nf in (2, 4, 8, 16)]
    assert by_nf == sorted(set(by_nf))


def test_selector_adds_area():
    assert area.isolated_area_um2(8, 10) > area.isolated_area_um2(8, 10, extras=())


# refusals, with check_params' own message and nothing built
@pytest.fixture
def no_drawing(monkeypatch):
    def drawn(*args, **kwargs):
        raise AssertionError("a refused tile was drawn")
    monkeypatch.setattr(switch, "draw_core", drawn)
    monkeypatch.setattr(isolated, "draw_core", drawn)


@pytest.mark.parametrize("case", SWITCH_CASES)
def test_switch_refusal_matches_check_params(no_drawing, case):
    changes, words = SWITCH_CASES[case]
    params = {**SWITCH_GOOD, **changes}
    args = (params["device"], params["nf"], params["wf"], params["l"])
    with pytest.raises(ParameterError) as expected:
        switch.check_params(*args)
    cached = area._switch_box.cache_info().currsize
    with pytest.raises(ParameterError) as refused:
        area.switch_area_um2(*args)
    assert str(refused.value) == str(expected.value)
    assert all(word in str(refused.value) for word in words)
    assert area._switch_box.cache_info().currsize == cached


# the area function takes no device and derives the tag from the extras, so a case that changes
# the device or pairs a tag with extras otherwise does not apply
def applies(changes):
    params = {**ISOLATED_GOOD, **changes}
    return params["device"] == M1["device"] and params["tag"] == (M1["tag"] if params["extras"] else "")


ISOLATED_CASES = [case for case, (changes, _) in ISOLATED_REFUSED.items() if applies(changes)]


@pytest.mark.parametrize("case", ISOLATED_CASES)
def test_isolated_refusal_matches_check_params(no_drawing, case):
    changes, words = ISOLATED_REFUSED[case]
    params = {**ISOLATED_GOOD, **changes}
    with pytest.raises(ParameterError) as expected:
        isolated.check_params(**params)
    cached = area._isolated_box.cache_info().currsize
    with pytest.raises(ParameterError) as refused:
        area.isolated_area_um2(params["nf"], params["wf"], params["l"], params["extras"])
    assert str(refused.value) == str(expected.value)
    assert all(word in str(refused.value) for word in words)
    assert area._isolated_box.cache_info().currsize == cached


def test_inside_limits_passes():
    assert area.switch_area_um2(NMOS, 2, 1.16) > 0
    assert area.switch_area_um2(PMOS, 1, 27.57) > 0
    assert area.isolated_area_um2(2, 10, extras=(isolated.Extra("SA", "D", "S", "SEL", 10, 0.5),)) > 0


def test_cached_build_is_not_redrawn(monkeypatch):
    first = area.switch_area_um2(NMOS, 6, 4)
    monkeypatch.setattr(switch, "draw_core", lambda *args, **kwargs: pytest.fail("drawn twice"))
    assert area.switch_area_um2(NMOS, 6, 4.0) == first


# MiM unit capacitance: cap_mim_m3_1 at tt is 2.0 fF/um2 and 0.19 fF/um, w and l 25 nm less
@pytest.mark.parametrize("side", [10, 5])
def test_unit_capacitance_by_hand(side):
    drawn = side - 0.025
    area_term = 2.0e-15 * drawn * drawn
    perimeter_term = 0.19e-15 * 2 * (drawn + drawn)
    assert area.mim_unit_f(side) == pytest.approx(area_term + perimeter_term, rel=1e-9)


def test_ten_micron_unit():
    # 199.00125 fF of area and 7.581 fF of perimeter
    assert area.mim_unit_f() == pytest.approx(206.58225e-15, rel=1e-9)


def test_one_unit_and_just_above():
    unit = area.mim_unit_f()
    assert area.mim_capacitor(unit).units == 1
    assert area.mim_capacitor(unit * (1 + 1e-6)).units == 2
    assert area.mim_capacitor(unit * (1 - 1e-6)).units == 1
    assert area.mim_capacitor(3 * unit).units == 3
    assert area.mim_capacitor(3 * unit * (1 + 1e-6)).units == 4


def test_one_unit_area():
    side = 10 + 2 * mim.SHEET_MARGIN / 1000
    assert area.mim_area_um2(area.mim_unit_f()) == pytest.approx(side * side)


@pytest.mark.parametrize("units, rows, columns", [(1, 1, 1), (2, 1, 2), (3, 2, 2), (5, 2, 3), (218, 15, 15)])
def test_near_square(units, rows, columns):
    array = area.mim_capacitor(units * area.mim_unit_f())
    assert (array.units, array.rows, array.columns) == (units, rows, columns)
    assert array.capacitance_f >= units * area.mim_unit_f() * (1 - 1e-12)


def test_array_at_mim_pitch():
    # cells.MIM draws 6 x 6 units with its dummies on one met3 sheet, the first object
    _, objects, _ = mim.build_mim(**MIM)
    (x0, y0), (x1, y1) = objects[0].bbox
    array = area.mim_capacitor(36 * area.mim_unit_f(), unit_um=MIM["w"])
    assert (array.rows, array.columns) == (6, 6)
    assert array.width_um == pytest.approx((x1 - x0) / 1000)
    assert array.height_um == pytest.approx((y1 - y0) / 1000)


@pytest.mark.parametrize("value", [0, 0.0, -1e-12, math.nan, math.inf, -math.inf, True, "45p", None])
def test_bad_capacitance_refused(value):
    with pytest.raises(ParameterError, match="capacitance_f="):
        area.mim_area_um2(value)


@pytest.mark.parametrize("unit_um, words", [(0.995, "minimum of 1 um"), (10.0025, "5 nm grid"), (math.nan, "unit_um=nan")])
def test_bad_unit_refused(unit_um, words):
    with pytest.raises(ParameterError, match="unit_um") as refused:
        area.mim_area_um2(45e-12, unit_um)
    assert words in str(refused.value)


def test_least_unit_passes():
    assert area.mim_capacitor(1e-15, unit_um=1).units == 1


# the kit's model files
@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The files the MiM model reads, copied into a kit tree of our own that PDK_ROOT names."""
    root = tmp_path / "sky130A"
    for relative in [MIM_MODEL_FILE, *(f"libs.tech/combined/{path}" for path in MIM_PARAMETER_FILES.values())]:
        target = root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(KIT / relative, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return root


def test_kit_copy_reads(kit_copy):
    assert area.mim_unit_f() == pytest.approx(206.58225e-15, rel=1e-9)


def test_missing_model_file_fails(kit_copy):
    (kit_copy / MIM_MODEL_FILE).unlink()
    with pytest.raises(KitModelError, match="does not exist"):
        area.mim_area_um2(45e-12)


def test_garbled_coefficient_fails(kit_copy):
    path = kit_copy / "libs.tech/combined" / MIM_PARAMETER_FILES["cpmimc"]
    path.write_text(path.read_text().replace("cpmimc = 0.19e-15", "cpmimc = 0.19f-15"))
    with pytest.raises(KitModelError, match="cpmimc"):
        area.mim_area_um2(45e-12)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitModelError, match="PDK_ROOT"):
        area.mim_area_um2(45e-12)


# MiM arrays as drawn. Units of 10 um at pitches of 11.2 um across and 11.5 um up, the met3
# sheet 1 um past the outer capm, a met4 bus 0.6 um past the sheet and 1 um wide on each side,
# and 0.8 um tracks in the middle of each 1.5 um row gap.
def test_ringed_box_by_hand():
    # 4 x 4 units with the ring: capm to 43.6 um across and 44.5 um up, the sheet to 44.6 and 45.5 um,
    # the right bus out to 46.2 um; the outer tracks lie over the dummy rows' gaps, inside the sheet
    assert area.mim_box_nm(("AB", "BA"), 10, 10) == (-2600, -1000, 46200, 45500)
    assert area.mim_array_area_um2(("AB", "BA"), 10, 10) == pytest.approx(48.8 * 46.5)


def test_unringed_box_by_hand():
    # 2 x 2 units: capm to 21.2 um across and 21.5 um up, the right bus out to 23.8 um. The track
    # below the bottom row is centred 0.75 um under it and reaches -1.15 um, past the sheet's -1 um,
    # and the one above the top row reaches 22.65 um.
    assert area.mim_box_nm(("AB", "BA"), 10, 10, dummy_ring=False) == (-2600, -1150, 23800, 22650)
    assert area.mim_array_area_um2(("AB", "BA"), 10, 10, dummy_ring=False) == pytest.approx(26.4 * 23.8)


def test_one_row_unringed_by_hand():
    # BAB of 5 um units: capm to 17.4 um across, 5 um up, tracks reach -1.15 and 6.15 um
    assert area.mim_box_nm(("BAB",), 5, 5, dummy_ring=False) == (-2600, -1150, 20000, 6150)


def test_ring_adds_one_pitch_on_every_side():
    ringed = area.mim_box_nm(**MIM)
    bare = area.mim_box_nm(**{**MIM, "dummy_ring": False})
    x_pitch, y_pitch = 11200, 11500
    assert ringed[2] - ringed[0] == bare[2] - bare[0] + 2 * x_pitch
    # the bare array's outer tracks stand 150 nm past its sheet on each side
    assert ringed[3] - ringed[1] == bare[3] - bare[1] + 2 * y_pitch - 2 * 150


@pytest.mark.parametrize("pattern, w, l, ring, words", [
    (("AB", "AB"), 10, 10, False, "not common-centroid"),
    (("AB", "BC"), 10, 10, True, "other than A and B"),
    ("AB/BA", 10, 10, False, "tuple of rows"),
    (("AB", "BA"), 0.995, 10, False, "minimum of 1 um"),
    (("AB", "BA"), 10, 10.0025, True, "5 nm grid"),
    (("AB", "BA"), 10, math.nan, False, "l=nan"),
    (("AB", "BA"), 10, 10, "no", "dummy_ring='no'"),
])
def test_bad_mim_array_refused(pattern, w, l, ring, words):
    cached = area._mim_box.cache_info().currsize
    with pytest.raises(ParameterError, match=re.escape(words)):
        area.mim_array_area_um2(pattern, w, l, dummy_ring=ring)
    assert area._mim_box.cache_info().currsize == cached


# tied arrays without the ring
@pytest.mark.parametrize("rows, columns", [(1, 1), (1, 2), (2, 1)])
def test_too_few_units_hold_no_pattern(rows, columns):
    assert area.tied_pattern(rows, columns) is None


@pytest.mark.parametrize("rows, columns", [(rows, columns) for rows in range(1, 9) for columns in range(1, 10)
                                           if rows * columns >= 3])
def test_tied_patterns_are_common_centroid(rows, columns):
    pattern = area.tied_pattern(rows, columns)
    assert mim.check_pattern(pattern) == pattern
    assert (len(pattern), len(pattern[0])) == (rows, columns)


@pytest.mark.parametrize("units, rows, columns", [
    (1, 2, 2), (2, 2, 2), (3, 2, 2), (4, 2, 2), (5, 2, 3), (6, 2, 3), (7, 2, 4), (8, 2, 4), (9, 3, 3), (10, 3, 4),
    (13, 3, 5), (49, 7, 7), (67, 7, 10),
])
def test_tied_array_shape(units, rows, columns):
    array = area.tied_mim_array(units * area.mim_unit_f(25), unit_um=25)
    assert (array.rows, array.columns) == (rows, columns)


def test_tied_array_just_past_a_shape():
    unit = area.mim_unit_f(25)
    assert area.tied_mim_array(4 * unit, 25).units == 4
    assert area.tied_mim_array(4 * unit * (1 + 1e-6), 25).units == 6
    assert area.tied_mim_array(6 * unit * (1 - 1e-6), 25).units == 6
    assert area.tied_mim_array(6 * unit * (1 + 1e-6), 25).units == 8


def test_flying_capacitor_by_hand():
    # 10 pF of 25 um units: 1.26648 pF a unit (24.975 um drawn), so 7.9 units and 8 drawn as 2 x 4
    array = area.tied_mim_array(10e-12, unit_um=25)
    assert array.unit_f == pytest.approx(2.0e-15 * 24.975 ** 2 + 0.19e-15 * 4 * 24.975, rel=1e-9)
    assert array.pattern == ("ABAB", "BABA")
    assert array.name == "mim_array_w25_l25_abab_baba_nodummy"
    assert array.capacitance_f == pytest.approx(8 * array.unit_f)
    # the doubler's own 2 x 4 pattern is drawn in the same box, 5853.44 um2 in signoff's area figure
    assert array.box_nm == area.mim_box_nm(("ABBA", "BAAB"), 25, 25, dummy_ring=False)
    assert array.area_um2 == pytest.approx(5853.44, rel=1e-6)


def test_reservoir_is_the_doubler_pattern():
    # 39.09 pF of 20 um units at 0.8132 pF takes 49: the 7 x 7 checkerboard of the doubler's XRES
    array = area.tied_mim_array(39.09e-12, unit_um=20)
    assert array.name == "mim_array_w20_l20_abababa_bababab_abababa_bababab_abababa_bababab_abababa_nodummy"
    assert array.area_um2 == pytest.approx(area.mim_array_area_um2(array.pattern, 20, 20, dummy_ring=False))


def test_tied_array_name_rebuilds_its_netlist():
    array = area.tied_mim_array(5e-12, unit_um=10)
    text = tile_subckt(array.name)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == array.units
    assert {line[2] for line in devices} == {"BOT"} and not any(line[0].startswith("XD") for line in devices)


@pytest.mark.parametrize("value", [0, -1e-12, math.nan, math.inf, True, "10p", None])
def test_tied_array_bad_capacitance_refused(value):
    with pytest.raises(ParameterError, match="capacitance_f="):
        area.tied_mim_array(value)


@pytest.mark.parametrize("unit_um, words", [(0.995, "minimum of 1 um"), (25.0025, "5 nm grid"), ("25", "unit_um='25'")])
def test_tied_array_bad_unit_refused(unit_um, words):
    with pytest.raises(ParameterError, match="unit_um") as refused:
        area.tied_mim_array(10e-12, unit_um)
    assert words in str(refused.value)


def test_tied_array_without_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitModelError, match="PDK_ROOT"):
        area.tied_mim_array(10e-12, 25)


# fingers
@pytest.mark.parametrize("width, wf, count", [
    (1500, 10, 150),
    (1500.001, 10, 151),
    (1499.999, 10, 150),
    (0.3, 0.1, 3),
    (0.7, 0.1, 7),
    (4, 10, 1),
    (10, 10, 1),
    (1000 * (1 + 0.5e-9), 10, 100),
    (1000 * (1 + 2e-9), 10, 101),
])
def test_fingers(width, wf, count):
    assert area.fingers(width, wf) == count


@pytest.mark.parametrize("width, wf, name", [
    (0, 10, "width_um=0"),
    (-5, 10, "width_um=-5"),
    (math.nan, 10, "width_um=nan"),
    (math.inf, 10, "width_um=inf"),
    ("1500", 10, "width_um='1500'"),
    (1500, 0, "wf=0"),
    (1500, -10, "wf=-10"),
    (1500, math.nan, "wf=nan"),
    (1500, True, "wf=True"),
])
def test_fingers_refused(width, wf, name):
    with pytest.raises(ParameterError) as refused:
        area.fingers(width, wf)
    assert name in str(refused.value)
