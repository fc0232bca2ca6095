"""Tests of the mim_array generator, its netlist writer and the GDS that Magic writes."""

import math
import re
import shutil
from functools import partial

import klayout.db as kdb
import pytest
from laygo2.object.physical import Rect

import medwell.cells
from medwell import build
from medwell.cells import FLYING_MIM, MIM
from medwell.primitives import mim, netlist
from medwell.primitives.params import ParameterError
from medwell.tech.layers import GDS, layer

ENTRIES = {
    "build_mim": lambda p: mim.build_mim(**p),
    "mim_subckt": lambda p: netlist.mim_subckt(**p),
}

# (changed parameters, what the message must name)
REFUSED = {
    "no_rows": (dict(pattern=()), ["pattern=()", "no unit"]),
    "empty_row": (dict(pattern=("",)), ["pattern=('',)", "not a string"]),
    "pattern_text": (dict(pattern="AB/BA"), ["pattern='AB/BA'", "tuple of rows"]),
    "pattern_number": (dict(pattern=4), ["pattern=4", "tuple of rows"]),
    "row_not_text": (dict(pattern=("AB", 3)), ["pattern=('AB', 3)", "row 3"]),
    "other_letter": (dict(pattern=("AB", "BC")), ["row 'BC'", "other than A and B"]),
    "lower_case": (dict(pattern=("ab", "ba")), ["row 'ab'", "other than A and B"]),
    "ragged": (dict(pattern=("AB", "BAB")), ["rows differ in length"]),
    "only_a": (dict(pattern=("AA", "AA")), ["no B unit"]),
    "only_b": (dict(pattern=("BBB",)), ["no A unit"]),
    "one_sided": (dict(pattern=("AB", "AB")), ["centroids of A (0, 0.5) and B (1, 0.5)", "not common-centroid"]),
    "odd_group_even_side": (dict(pattern=("ABBB", "BBBB")), ["not common-centroid"]),
    "shifted_row": (dict(pattern=("ABAB", "BABA", "ABAB", "ABAB")), ["not common-centroid"]),
    "w_below": (dict(w=0.995), ["w=0.995", "minimum of 1 um", "capm.1"]),
    "l_below": (dict(l=0.995), ["l=0.995", "minimum of 1 um", "capm.1"]),
    "w_zero": (dict(w=0), ["w=0", "minimum of 1 um"]),
    "w_off_grid": (dict(w=10.0025), ["w=10.0025", "5 nm grid"]),
    "l_text": (dict(l="10"), ["l='10'", "not a number"]),
    "w_nan": (dict(w=math.nan), ["w=nan"]),
    "w_bool": (dict(w=True), ["w=True"]),
    "ring_text": (dict(dummy_ring="no"), ["dummy_ring='no'", "True or False"]),
    "ring_number": (dict(dummy_ring=0), ["dummy_ring=0", "True or False"]),
    "ring_none": (dict(dummy_ring=None), ["dummy_ring=None"]),
}

# accepted: (parameters, cell name)
INSIDE = {
    "library": (MIM, "mim_array_w10_l10_bbab_abbb_bbba_babb"),
    "least_unit": (dict(pattern=("AB", "BA"), w=1, l=1), "mim_array_w1_l1_ab_ba"),
    "one_row": (dict(pattern=("BAB",), w=5, l=5), "mim_array_w5_l5_bab"),
    "centre_unit": (dict(pattern=("BBB", "BAB", "BBB"), w=2.5, l=3), "mim_array_w2p5_l3_bbb_bab_bbb"),
    "checkerboard": (dict(pattern=("ABAB", "BABA", "ABAB", "BABA"), w=10, l=10),
                     "mim_array_w10_l10_abab_baba_abab_baba"),
    "ring_named": (dict(pattern=("AB", "BA"), w=10, l=10, dummy_ring=True), "mim_array_w10_l10_ab_ba"),
    "flying": (FLYING_MIM, "mim_array_w25_l25_abba_baab_nodummy"),
    "no_ring_least": (dict(pattern=("AB", "BA"), w=1, l=1, dummy_ring=False), "mim_array_w1_l1_ab_ba_nodummy"),
    "no_ring_one_row": (dict(pattern=("BAB",), w=5, l=5, dummy_ring=False), "mim_array_w5_l5_bab_nodummy"),
}


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("case", REFUSED)
def test_refused(entry, case):
    changes, words = REFUSED[case]
    with pytest.raises(ParameterError) as refused:
        ENTRIES[entry]({**MIM, **changes})
    for word in words:
        assert word in str(refused.value)


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("case", INSIDE)
def test_inside_passes(entry, case):
    params, name = INSIDE[case]
    assert ENTRIES[entry](params)[0] == name


# nothing is written for a refused cell
def stand_in_write_gds(cellname, objects, gds_path):
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    gds_path.touch()
    return gds_path


def mim_cell(params):
    return partial(mim.build_mim, **params), partial(netlist.mim_subckt, **params)


@pytest.mark.parametrize("case", REFUSED)
def test_refused_cell_writes_nothing(monkeypatch, tmp_path, case):
    changes, _ = REFUSED[case]
    monkeypatch.setitem(medwell.cells.CELLS, "mim", mim_cell({**MIM, **changes}))
    monkeypatch.setattr(build, "write_gds", stand_in_write_gds)
    with pytest.raises(ParameterError):
        build.build_cell("mim", tmp_path)
    assert list(tmp_path.rglob("*")) == []


def test_netlist_refused_alone_writes_nothing(monkeypatch, tmp_path):
    layout, _ = mim_cell(MIM)
    _, refused = mim_cell({**MIM, "l": 0.5})
    monkeypatch.setitem(medwell.cells.CELLS, "mim", (layout, refused))
    monkeypatch.setattr(build, "write_gds", stand_in_write_gds)
    with pytest.raises(ParameterError):
        build.build_cell("mim", tmp_path)
    assert list(tmp_path.rglob("*")) == []


# netlist
def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("case", INSIDE)
def test_netlist_units(case):
    params, name = INSIDE[case]
    text = netlist.mim_subckt(**params)[1]
    assert f".subckt {name} TA TB BOT" in text
    assert "m=" not in text.lower()
    lines = device_lines(text)
    rows, columns = len(params["pattern"]), len(params["pattern"][0])
    letters = "".join(params["pattern"])
    size = f"w={params['w']:g} l={params['l']:g}".split()
    tops = [line[1] for line in lines]
    assert tops.count("TA") == letters.count("A")
    assert tops.count("TB") == letters.count("B")
    ring = params.get("dummy_ring", True)
    assert tops.count("BOT") == ((rows + 2) * (columns + 2) - rows * columns if ring else 0)
    assert ("no dummies" in text.splitlines()[0]) == (not ring)
    for line in lines:
        assert line[2] == "BOT" and line[3] == "sky130_fd_pr__cap_mim_m3_1" and line[4:] == size


def test_ring_leaves_active_units_alone():
    """Without the ring the units, plates and tracks are those of the ringed array, moved by one pitch."""
    ringed = mim.build_mim(**MIM)[1]
    bare = mim.build_mim(**MIM, dummy_ring=False)[1]
    x_pitch, y_pitch = MIM["w"] * 1000 + mim.COLUMN_GAP, MIM["l"] * 1000 + mim.ROW_GAP

    def boxes(objects, name, dx=0, dy=0):
        return sorted((int(item.bbox[0][0]) - dx, int(item.bbox[0][1]) - dy,
                       int(item.bbox[1][0]) - dx, int(item.bbox[1][1]) - dy)
                      for item in objects if isinstance(item, Rect) and list(item.layer) == list(layer(name)))

    ringed_plates = set(boxes(ringed, "capm", x_pitch, y_pitch))
    bare_plates = set(boxes(bare, "capm"))
    assert len(bare_plates) == 16 and bare_plates < ringed_plates
    assert boxes(bare, "via3") == []

    def unit_met4(objects, dx=0, dy=0):
        return {box for box in boxes(objects, "met4", dx, dy) for plate in bare_plates
                if (box[0], box[2]) == (plate[0] + mim.PLATE_INSET, plate[2] - mim.PLATE_INSET)
                and box[1] < plate[3] and box[3] > plate[1]}

    assert len(unit_met4(bare)) == 16
    assert unit_met4(bare) == unit_met4(ringed, x_pitch, y_pitch)


# layout, read back from the GDS that Magic writes
def read_drawn(out, params):
    name = mim.cell_name(mim.check_params(**params))
    layout = kdb.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    (top,) = layout.top_cells()
    regions = {key: kdb.Region(top.begin_shapes_rec(layout.layer(*GDS[key]))).merged()
               for key in ("met3", "via3", "met4", "capm")}
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            labels[text.string] = ((info.layer, info.datatype), kdb.Point(text.x, text.y))
    return top.name, regions, labels


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    out = tmp_path_factory.mktemp("mim")
    assert build.main(["--out", str(out), "--jobs", "1", "mim", "mim_flying"]) == 0
    return out


@pytest.fixture(scope="module")
def drawn(built):
    return read_drawn(built, MIM)


@pytest.fixture(scope="module")
def drawn_flying(built):
    return read_drawn(built, FLYING_MIM)


def test_cell_name(drawn):
    assert drawn[0] == "mim_array_w10_l10_bbab_abbb_bbba_babb"


def test_units_and_bottom_plate(drawn):
    _, regions, _ = drawn
    plates = list(regions["capm"].each())
    assert len(plates) == 36
    assert {(plate.bbox().width(), plate.bbox().height()) for plate in plates} == {(10000, 10000)}
    assert regions["met3"].count() == 1
    assert (regions["capm"].sized(140) - regions["met3"]).is_empty()


def test_labels(drawn):
    _, regions, labels = drawn
    assert sorted(labels) == ["BOT", "TA", "TB"]
    assert labels["BOT"][0][0] == 70
    assert labels["TA"][0][0] == 71 and labels["TB"][0][0] == 71


def net_of(regions, labels, point):
    """Which port's met4 a point lies on, or BOT for met4 that reaches met3 through via3."""
    probe = kdb.Region(kdb.Box(point, point).enlarged(1, 1))
    for piece in regions["met4"].each():
        piece_region = kdb.Region(piece)
        if (probe - piece_region).is_empty():
            for port in ("TA", "TB"):
                if (kdb.Region(kdb.Box(labels[port][1], labels[port][1]).enlarged(1, 1)) - piece_region).is_empty():
                    return port
            outside = piece_region - regions["capm"]
            if not (regions["via3"] & outside).is_empty():
                return "BOT"
            return None
    return None


def test_flying_units_without_ring(drawn_flying):
    name, regions, labels = drawn_flying
    assert name == "mim_array_w25_l25_abba_baab_nodummy"
    plates = list(regions["capm"].each())
    assert len(plates) == 8
    assert {(plate.bbox().width(), plate.bbox().height()) for plate in plates} == {(25000, 25000)}
    assert regions["met3"].count() == 1
    assert (regions["capm"].sized(140) - regions["met3"]).is_empty()
    assert (regions["via3"] - regions["capm"]).is_empty()
    assert sorted(labels) == ["BOT", "TA", "TB"]


def test_flying_groups_follow_pattern(drawn_flying):
    _, regions, labels = drawn_flying
    pattern = FLYING_MIM["pattern"]
    columns = len(pattern[0])
    centres = sorted((plate.bbox().center() for plate in regions["capm"].each()), key=lambda p: (-p.y, p.x))
    found = ["A" if net == "TA" else "B" if net == "TB" else "?"
             for net in (net_of(regions, labels, centre) for centre in centres)]
    assert ["".join(found[row * columns:(row + 1) * columns]) for row in range(len(pattern))] == list(pattern)


def test_groups_follow_pattern(drawn):
    _, regions, labels = drawn
    pattern = MIM["pattern"]
    rows, columns = len(pattern), len(pattern[0])
    centres = sorted((plate.bbox().center() for plate in regions["capm"].each()), key=lambda p: (-p.y, p.x))
    found = []
    for index, centre in enumerate(centres):
        row, column = divmod(index, columns + 2)
        net = net_of(regions, labels, centre)
        if row in (0, rows + 1) or column in (0, columns + 1):
            assert net == "BOT", f"dummy at row {row}, column {column} is on {net}"
        else:
            found.append("A" if net == "TA" else "B" if net == "TB" else "?")
    assert ["".join(found[row * columns:(row + 1) * columns]) for row in range(rows)] == list(pattern)
