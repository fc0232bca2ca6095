"""Checks shared by the primitive tiles' tests: refusals, port agreement and the GDS that Magic writes."""

import shutil

import klayout.db as kdb
import pytest

import medwell.cells
from medwell import build
from medwell.primitives.params import ParameterError
from medwell.tech.layers import GDS


def assert_refused(entry, params, words):
    with pytest.raises(ParameterError) as refused:
        entry(params)
    for word in words:
        assert word in str(refused.value)


def assert_builds_nothing(monkeypatch, tmp_path, key, layout, netlist):
    monkeypatch.setitem(medwell.cells.CELLS, key, (layout, netlist))
    with pytest.raises(ParameterError):
        build.build_cell(key, tmp_path)
    assert list(tmp_path.rglob("*")) == []


def assert_ports_agree(drawn, written):
    """The layout builder and the netlist writer name the same cell and ports, with one pin label a port."""
    layout_name, objects, ports = drawn
    netlist_name, text = written
    assert layout_name == netlist_name
    assert text.splitlines()[1].split()[2:] == ports
    labels = sorted(item.netname for item in objects if getattr(item, "netname", None))
    assert labels == sorted(ports)
    return ports


def built_layouts(out, keys):
    """Builds the cells of CELLS through Magic into out and reads each GDS back."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if build.main(["--out", str(out), "--jobs", "2", *keys]) != 0:
        pytest.fail("medwell.build failed")
    layouts = {}
    for key in keys:
        name = medwell.cells.CELLS[key][0]()[0]
        layout = kdb.Layout()
        layout.read(str(out / "gds" / f"{name}.gds"))
        layouts[key] = layout
    return layouts


def region(layout, name):
    index = layout.find_layer(*GDS[name])
    return kdb.Region() if index is None else kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()
