"""Tests of medwell.checks.ring_net.

Each tests/cases/ring_net/*.case file is drawn into a GDS file in tmp_path.
Coordinates are in um (1 dbu = 1 nm), LAYER is a name from ring_net.LAYERS,
"label" (68/5) or "pin" (68/16).

  expect ok | fail RULE... | error TEXT
  include FILE [DX DY]          draw the commands of another file, shifted
  cell NAME                     draw into cell NAME (default TOP)
  inst NAME DX DY               place cell NAME in the current cell
  rect LAYER X1 Y1 X2 Y2
  ring LAYER X1 Y1 X2 Y2 WIDTH  closed ring given by its outer box
  cut LAYER X1 Y1 X2 Y2         remove a box from what the current cell has so far
  text LAYER STRING X Y
"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from medwell.checks import ring_net
from medwell.checks.ring_net import RingNetError, check

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ring_net"
CASE_FILES = sorted(CASES.glob("*.case"))
TEXT_LAYERS = {"label": (68, 5), "pin": (68, 16)}


def box(args, dx=0.0, dy=0.0):
    x1, y1, x2, y2 = (float(value) for value in args[:4])
    return kdb.DBox(x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def draw(path: Path, layout: kdb.Layout, state: dict, dx=0.0, dy=0.0) -> list[str]:
    expects = []
    for raw in path.read_text().splitlines():
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        word, *args = line
        cell = state["cell"]
        regions = state["regions"].setdefault(cell.cell_index(), {})
        if word == "expect":
            expects = args
        elif word == "include":
            shift = [float(value) for value in args[1:3]] or [0.0, 0.0]
            draw(CASES / args[0], layout, state, dx + shift[0], dy + shift[1])
        elif word == "cell":
            state["cell"] = layout.cell(args[0]) or layout.create_cell(args[0])
        elif word == "inst":
            child = layout.cell(args[0])
            offset = kdb.DVector(float(args[1]), float(args[2]))
            cell.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(offset)))
        elif word in ("rect", "ring", "cut"):
            region = regions.setdefault(args[0], kdb.Region())
            shape = kdb.Region(box(args[1:], dx, dy).to_itype(layout.dbu))
            if word == "ring":
                width = round(float(args[5]) / layout.dbu)
                shape -= shape.sized(-width)
            regions[args[0]] = region - shape if word == "cut" else region + shape
        elif word == "text":
            spec = TEXT_LAYERS.get(args[0]) or ring_net.LAYERS[args[0]]
            where = kdb.DTrans(float(args[2]) + dx, float(args[3]) + dy)
            cell.shapes(layout.layer(*spec)).insert(kdb.DText(args[1], where))
        else:
            raise ValueError(f"{path.name}: unknown command {word}")
    return expects


def build(case: Path, gds: Path) -> list[str]:
    layout = kdb.Layout()
    layout.dbu = 0.001
    state = {"cell": layout.create_cell("TOP"), "regions": {}}
    expects = draw(case, layout, state)
    for cell_index, regions in state["regions"].items():
        for name, region in regions.items():
            if not region.is_empty():
                layout.cell(cell_index).shapes(layout.layer(*ring_net.LAYERS[name])).insert(region.merged())
    layout.write(str(gds))
    return expects


@pytest.mark.parametrize("case", CASE_FILES, ids=[path.stem for path in CASE_FILES])
def test_case(case, tmp_path):
    gds = tmp_path / f"{case.stem}.gds"
    kind, *rest = build(case, gds)
    if kind == "error":
        with pytest.raises(RingNetError, match=" ".join(rest)):
            check(gds)
    else:
        rules = sorted({rule for rule, _ in check(gds)})
        assert rules == sorted(int(rule) for rule in rest)
        assert kind == ("fail" if rest else "ok")


def run(*files):
    return subprocess.run([sys.executable, "-m", "medwell.checks.ring_net", *map(str, files)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture
def good(tmp_path):
    gds = tmp_path / "ptap_good.gds"
    build(CASES / "ptap_good.case", gds)
    return gds


def test_cli_ok(good):
    result = run(good)
    assert result.returncode == 0
    assert result.stdout == "ptap_good: one net B, closed, no device: ok\n"


def test_cli_fail_then_ok(good, tmp_path):
    bad = tmp_path / "device.gds"
    build(CASES / "device.case", bad)
    result = run(bad, good)
    assert result.returncode == 1
    assert result.stdout.splitlines()[0] == "device: FAIL rule 3: poly over diff"


def test_cli_missing_file(good, tmp_path):
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent: ERROR no such file" in result.stdout


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\xff\xff\xff"],
                         ids=["empty", "text", "truncated"])
def test_cli_garbled_file(good, tmp_path, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    result = run(garbled, good)
    assert result.returncode == 2
    assert result.stdout.startswith("garbled: ERROR")
