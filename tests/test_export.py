"""Tests of the GDS that medwell.build writes through Magic for the small cells."""

import re
import shutil
from dataclasses import dataclass

import klayout.db as kdb
import pytest

from medwell import build
from medwell.export import ExportError, magic_rcfile
from medwell.primitives import netlist

# SKY130 GDS numbers of the drawn layers
GDS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
}
METAL_NUMBERS = {67: "li1", 68: "met1", 69: "met2", 70: "met3"}
LABEL_DATATYPES = (5, 16)

ONE_FINGER = {"diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm", "hvi"}
STRAPPED = ONE_FINGER | {"via", "met2", "via2", "met3"}
RING = {"tap", "licon1", "li1", "mcon", "met1", "hvi"}


@dataclass
class Cell:
    name: str
    channel: str                  # switch channel, or the ring's tap type
    layers: set
    pins: dict                    # label -> metal it must sit on
    device: str = ""
    nf: int = 0
    width_nm: int = 0
    length_nm: int = 0
    ring_size: tuple = ()

    @property
    def is_switch(self):
        return bool(self.device)


CELLS = {
    "md": Cell("switch_n5_nf4_w5_l0p5", "n", STRAPPED,
               {"D": "met3", "G": "met1", "S": "met3", "B": "met1"},
               "nfet_g5v0d10v5", 4, 5000, 500),
    "n5_min": Cell("switch_n5_nf1_w0p42_l0p5", "n", ONE_FINGER,
                   {"D": "met1", "G": "met1", "S": "met1", "B": "met1"},
                   "nfet_g5v0d10v5", 1, 420, 500),
    "p5_min": Cell("switch_p5_nf1_w0p42_l0p5", "p", ONE_FINGER | {"nwell"},
                   {"D": "met1", "G": "met1", "S": "met1", "B": "met1"},
                   "pfet_g5v0d10v5", 1, 420, 500),
    "ptap_ring": Cell("ptap_ring_w5_h5", "p", RING | {"psdm"}, {"B": "met1"}, ring_size=("ptap_ring", 5, 5)),
    "nwell_ring": Cell("nwell_ring_w5_h5", "n", RING | {"nsdm", "nwell"}, {"B": "met1"},
                       ring_size=("nwell_ring", 5, 5)),
}


@dataclass
class Label:
    text: str
    layer: tuple
    point: kdb.Point


@dataclass
class Shapes:
    """Flattened shapes of one GDS, by (layer, datatype), and its texts."""
    top_names: list
    regions: dict
    labels: list

    def region(self, name):
        return self.regions.get(GDS[name], kdb.Region())

    def transformed(self, trans):
        return Shapes(self.top_names,
                      {key: region.transformed(trans) for key, region in self.regions.items()},
                      [Label(label.text, label.layer, trans * label.point) for label in self.labels])


def read_shapes(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    regions, labels = {}, []
    if len(tops) != 1:
        return Shapes([cell.name for cell in tops], regions, labels)
    top = tops[0]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        regions[key] = kdb.Region(top.begin_shapes_rec(index)).merged()
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            labels.append(Label(text.string, key, kdb.Point(text.x, text.y)))
    return Shapes([top.name], regions, labels)


def tool_problems():
    problems = []
    if shutil.which("magic") is None:
        problems.append("magic is not on PATH")
    try:
        magic_rcfile()
    except ExportError as error:
        problems.append(str(error))
    return problems


# build once through Magic
@pytest.fixture(scope="session")
def built(tmp_path_factory):
    problems = tool_problems()
    if problems:
        pytest.fail("cannot export: " + "; ".join(problems))
    out = tmp_path_factory.mktemp("export")
    status = build.main(["--out", str(out), "--jobs", "1", *CELLS])
    if status != 0:
        pytest.fail(f"medwell.build exited {status}")
    return out


@pytest.fixture(scope="session")
def shapes(built):
    return {key: read_shapes(built / "gds" / f"{cell.name}.gds") for key, cell in CELLS.items()}


def point_on(region, point):
    probe = kdb.Region(kdb.Box(point, point).enlarged(1, 1))
    return (probe - region).is_empty()


def label_positions(shapes):
    return {label.text: label.point for label in shapes.labels}


def orientation_problems(key, shapes):
    label = label_positions(shapes)
    diff = shapes.region("diff").bbox()
    problems = []
    if key == "md":
        if not label["D"].y > diff.top:
            problems.append(f"D label at {label['D']} is not above the diffusion {diff}")
        if not label["S"].y < diff.bottom:
            problems.append(f"S label at {label['S']} is not below the diffusion {diff}")
        if not label["G"].x < diff.left:
            problems.append(f"G label at {label['G']} is not left of the diffusion {diff}")
        if not label["B"].y < label["S"].y:
            problems.append(f"B label at {label['B']} is not below the S label at {label['S']}")
    elif key == "n5_min":
        if not label["D"].x > label["S"].x:
            problems.append(f"D label at {label['D']} is not right of the S label at {label['S']}")
    return problems


def device_lines(text):
    """(W, L) in nm of every kit device line of a subcircuit."""
    devices = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        values = dict(re.findall(r"\b([WL])=(\S+)", line))
        assert set(values) == {"W", "L"}, f"device line without W and L: {line}"
        devices.append((round(float(values["W"]) * 1000), round(float(values["L"]) * 1000)))
    return devices


# tools
def test_magic_and_pdk_on_hand():
    assert not tool_problems()


def test_tool_check_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert any("PDK_ROOT" in problem for problem in tool_problems())


def test_tool_check_fails_without_magic(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "magic is not on PATH" in tool_problems()


@pytest.mark.parametrize("broken", ["PDK_ROOT", "PATH"])
def test_build_fails_without_tools(monkeypatch, tmp_path, broken):
    if broken == "PDK_ROOT":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    out = tmp_path / "out"
    assert build.main(["--out", str(out), "--jobs", "1", "n5_min"]) == 1
    assert not list(out.rglob("*.gds"))


# one top cell, named as the cell
@pytest.mark.parametrize("key", CELLS)
def test_top_cell(shapes, key):
    assert shapes[key].top_names == [CELLS[key].name]
    assert not shapes[key].top_names[0].startswith("medwell_")


# drawn layers
@pytest.mark.parametrize("key", CELLS)
def test_layers_present(shapes, key):
    present = {name for name in GDS if not shapes[key].region(name).is_empty()}
    assert present == CELLS[key].layers


@pytest.mark.parametrize("key", CELLS)
def test_wells(shapes, key):
    cell, drawn = CELLS[key], shapes[key]
    nwell = drawn.region("nwell")
    if (cell.is_switch and cell.channel == "n") or key == "ptap_ring":
        assert nwell.is_empty()
    elif cell.is_switch:
        diff = drawn.region("diff")
        assert not diff.is_empty()
        assert (diff - nwell).is_empty(), "p diffusion outside the n-well"
    else:
        tap = drawn.region("tap")
        assert (tap - nwell).is_empty(), "n tap outside the n-well"


@pytest.mark.parametrize("key", CELLS)
def test_hvi_covers_gates_and_diffusion(shapes, key):
    drawn = shapes[key]
    hvi = drawn.region("hvi")
    gates = drawn.region("poly") & drawn.region("diff")
    if CELLS[key].is_switch:
        assert not gates.is_empty()
    else:
        assert gates.is_empty()
    assert (gates - hvi).is_empty(), "gate outside hvi"
    assert ((drawn.region("diff") + drawn.region("tap")) - hvi).is_empty(), "diffusion or tap outside hvi"


@pytest.mark.parametrize("key", CELLS)
def test_implants(shapes, key):
    cell, drawn = CELLS[key], shapes[key]
    diff, tap = drawn.region("diff"), drawn.region("tap")
    if cell.is_switch:
        same, other = ("nsdm", "psdm") if cell.channel == "n" else ("psdm", "nsdm")
        assert (diff - drawn.region(same)).is_empty(), f"{same} does not cover the diffusion"
        assert (tap - drawn.region(other)).is_empty(), f"{other} does not cover the tap"
        assert (diff & drawn.region(other)).is_empty(), f"{other} over the diffusion"
        assert (tap & drawn.region(same)).is_empty(), f"{same} over the tap"
    else:
        implant = "psdm" if cell.channel == "p" else "nsdm"
        assert (tap - drawn.region(implant)).is_empty(), f"{implant} does not cover the tap"


# pin labels
@pytest.mark.parametrize("key", CELLS)
def test_labels(shapes, key):
    cell, drawn = CELLS[key], shapes[key]
    assert sorted(label.text for label in drawn.labels) == sorted(cell.pins)
    for label in drawn.labels:
        number, datatype = label.layer
        assert number in METAL_NUMBERS and datatype in LABEL_DATATYPES, \
            f"{label.text} on {number}/{datatype}, not a metal label or pin layer"
        assert METAL_NUMBERS[number] == cell.pins[label.text], f"{label.text} on {METAL_NUMBERS[number]}"
        metal = drawn.regions.get((number, 20), kdb.Region())
        assert point_on(metal, label.point), f"{label.text} at {label.point} is off {METAL_NUMBERS[number]}"


# orientation
@pytest.mark.parametrize("key", ["md", "n5_min"])
def test_orientation(shapes, key):
    assert orientation_problems(key, shapes[key]) == []


# the orientation check must see a mirrored or rotated export
TURNS = {"M0": kdb.Trans.M0, "M90": kdb.Trans.M90, "R90": kdb.Trans.R90,
         "R180": kdb.Trans.R180, "R270": kdb.Trans.R270}


@pytest.mark.parametrize("key, turn", [
    *[("md", turn) for turn in TURNS],
    *[("n5_min", turn) for turn in ("M90", "R90", "R180", "R270")],
])
def test_orientation_sees_turned_cell(shapes, key, turn):
    turned = shapes[key].transformed(kdb.Trans(TURNS[turn]))
    assert orientation_problems(key, turned)


# gate sizes against the netlist
@pytest.mark.parametrize("key", CELLS)
def test_gate_size_matches_netlist(shapes, built, key):
    cell, drawn = CELLS[key], shapes[key]
    spice = (built / "netlists" / f"{cell.name}.spice").read_text()
    if not cell.is_switch:
        assert spice == netlist.ring_subckt(*cell.ring_size)[1]
        assert device_lines(spice) == []
        return

    assert spice == netlist.switch_subckt(cell.device, cell.nf, cell.width_nm / 1000, cell.length_nm / 1000)[1]
    devices = device_lines(spice)
    assert devices == [(cell.width_nm, cell.length_nm)] * cell.nf

    # gates run along y, so the drawn length is each gate's x extent
    gates = (drawn.region("poly") & drawn.region("diff")).merged()
    lengths = {polygon.bbox().width() for polygon in gates.each()}
    assert gates.count() == len(devices)
    assert lengths == {cell.length_nm}
    (length,) = lengths
    total_width = gates.area() / length
    assert abs(total_width - cell.nf * cell.width_nm) <= cell.nf * 1
    assert abs(total_width - sum(width for width, _ in devices)) <= len(devices) * 1
