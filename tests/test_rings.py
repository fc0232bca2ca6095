"""Tests of medwell.checks.rings.

Each tests/cases/rings/*.case file describes one small layout; the tests turn
it into a GDS file in tmp_path with klayout.db (no GDS is committed).
Case format (coordinates in um, 1 dbu = 1 nm):

  # ...                         comment
  expect channel=n|p [isolated=yes|no] status=STATUS [ring=p-tap|n-well] [devices=N]
                                one line per tile, in the order the check sorts tiles
                                (left, then bottom edge of the tile's active areas);
                                STATUS is ok, no-ring, wrong-kind or other-well, and for
                                isolated tiles part-dnwell, no-pwell-ring, no-nwell-ring
                                or no-outer-ring; a key left out is not compared
  expect error TEXT             the file cannot be judged; TEXT is part of the message
  cell NAME                     shapes below go into cell NAME (default: TOP)
  rect LAYER X1 Y1 X2 Y2        a rectangle
  ring LAYER X1 Y1 X2 Y2 W      a closed rectangular ring: outer box and width
  inst NAME DX DY               place cell NAME in the current cell, shifted

LAYER is a name from rings.LAYERS (medwell/checks/rings.py).  Sizes used: gate poly
0.5 long over diff 1.0 wide (source/drain 0.55, poly end cap 0.13); tap ring
0.29 wide, 1.0 from the diff; psdm/nsdm over the tap with 0.125 enclosure
(0.54 wide); nwell enclosing the tap by 0.33 outside, 0.18 inside; hvi over
the whole tile.  Isolated tiles add a deep n-well 1.7 um outside the diff,
an n-well ring 1.43 wide over its edge (0.4 outside, 1.03 inside) carrying an
n-tap ring on the deep n-well edge, and an outer p-tap ring 1.0 from the n-well.
"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from medwell.checks import rings

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "rings"
CASE_FILES = sorted(CASES.glob("*.case"))
DBU = 0.001


# case files -> GDS
def _dbu(v: str) -> int:
    return round(float(v) / DBU)


def parse_case(path: Path) -> tuple[list[str], list[tuple]]:
    """Return (expect lines, drawing commands) of a case file."""
    expects, commands = [], []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        word, *args = line.split()
        if word == "expect":
            expects.append(" ".join(args))
        elif word in ("cell", "rect", "ring", "inst"):
            commands.append((word, args, f"{path.name}:{n}"))
        else:
            raise ValueError(f"{path.name}:{n}: unknown directive {word!r}")
    return expects, commands


def build_gds(case: Path, out: Path) -> Path:
    _, commands = parse_case(case)
    layout = kdb.Layout()
    layout.dbu = DBU
    cells: dict[str, kdb.Cell] = {}

    def cell(name: str) -> kdb.Cell:
        if name not in cells:
            cells[name] = layout.create_cell(name)
        return cells[name]

    def layer(name: str) -> int:
        ln, dt = rings.LAYERS[name]
        return layout.layer(ln, dt)

    current = None
    for word, args, where in commands:
        if word == "cell":
            current = cell(args[0])
            continue
        if current is None:
            current = cell("TOP")
        if word == "rect":
            x1, y1, x2, y2 = map(_dbu, args[1:5])
            current.shapes(layer(args[0])).insert(kdb.Box(x1, y1, x2, y2))
        elif word == "ring":
            x1, y1, x2, y2, w = map(_dbu, args[1:6])
            shapes = current.shapes(layer(args[0]))
            for box in (
                kdb.Box(x1, y1, x2, y1 + w),
                kdb.Box(x1, y2 - w, x2, y2),
                kdb.Box(x1, y1 + w, x1 + w, y2 - w),
                kdb.Box(x2 - w, y1 + w, x2, y2 - w),
            ):
                shapes.insert(box)
        elif word == "inst":
            child = cell(args[0])
            trans = kdb.Trans(_dbu(args[1]), _dbu(args[2]))
            current.insert(kdb.CellInstArray(child.cell_index(), trans))
        else:  # pragma: no cover
            raise ValueError(f"{where}: bad directive")
    layout.write(str(out))
    return out


@pytest.fixture
def gds(tmp_path):
    def make(name: str) -> str:
        return str(build_gds(CASES / f"{name}.case", tmp_path / f"{name}.gds"))

    return make


def describe(tile: rings.TileResult) -> str:
    s = f"channel={tile.channel} isolated={'yes' if tile.isolated else 'no'} status={tile.status}"
    if tile.ring:
        s += f" ring={tile.ring}"
    return s + f" devices={tile.devices}"


def _matches(tile: rings.TileResult, expect: str) -> bool:
    got = dict(kv.split("=", 1) for kv in describe(tile).split())
    want = dict(kv.split("=", 1) for kv in expect.split())
    return all(got.get(k) == v for k, v in want.items())


# every case file behaves as its expect lines say
@pytest.mark.parametrize("case", CASE_FILES, ids=[c.stem for c in CASE_FILES])
def test_case(case: Path, tmp_path):
    expects, _ = parse_case(case)
    assert expects, f"{case.name} has no expect line"
    path = build_gds(case, tmp_path / f"{case.stem}.gds")
    if expects[0].startswith("error"):
        text = expects[0][len("error"):].strip()
        with pytest.raises(rings.RingCheckError, match=text):
            rings.check_file(str(path))
        assert rings.main([str(path)]) == 2
        return
    tiles = rings.check_file(str(path))
    got = [describe(t) for t in tiles]
    assert len(tiles) == len(expects), got
    for tile, want in zip(tiles, expects):
        assert _matches(tile, want), f"got {got}, want {expects}"
    want_rc = 0 if all("status=ok" in e for e in expects) else 1
    assert rings.main([str(path)]) == want_rc


def test_all_required_cases_present():
    names = {c.stem for c in CASE_FILES}
    assert {
        "nch_ptap_ring", "pch_nwell_ring", "nch_no_ring", "nch_ring_gap_1dbu",
        "nch_in_nwell_ring", "pch_in_ptap_ring", "two_tiles_first_unringed",
        "two_tiles_second_unringed", "two_rows_one_ring", "no_gate",
        "iso_complete", "iso_no_nwell_ring", "iso_no_outer_ring", "iso_nwell_gap_1dbu",
        "iso_ntap_gap_1dbu", "iso_dnwell_past_nwell_1dbu", "iso_outer_ring_short",
        "iso_no_pwell_ring", "iso_two_tiles_first_no_outer", "iso_two_tiles_second_no_outer",
        "iso_lv_complete",
    } <= names


# the spelled-out cases, with their verdicts
def test_ring_present_passes(gds):
    (tile,) = rings.check_file(gds("nch_ptap_ring"))
    assert tile.ok and tile.channel == "n" and tile.ring == "p-tap"
    assert tile.bbox == pytest.approx((0.0, 0.0, 1.6, 1.0))
    (tile,) = rings.check_file(gds("pch_nwell_ring"))
    assert tile.ok and tile.channel == "p" and tile.ring == "n-well"


def test_ring_deleted_fails(gds):
    (tile,) = rings.check_file(gds("nch_no_ring"))
    assert not tile.ok and tile.status == rings.NO_RING


def test_one_dbu_gap_fails(gds):
    (tile,) = rings.check_file(gds("nch_ring_gap_1dbu"))
    assert not tile.ok and tile.status == rings.NO_RING


@pytest.mark.parametrize(
    "name, channel, found",
    [("nch_in_nwell_ring", "n", "n-well"), ("pch_in_ptap_ring", "p", "p-tap")],
)
def test_wrong_ring_kind_fails(gds, name, channel, found):
    (tile,) = rings.check_file(gds(name))
    assert not tile.ok
    assert (tile.channel, tile.status, tile.ring) == (channel, rings.WRONG_KIND, found)


@pytest.mark.parametrize("name, bad", [("two_tiles_first_unringed", 0), ("two_tiles_second_unringed", 1)])
def test_one_of_two_tiles_unringed_fails(gds, name, bad):
    tiles = rings.check_file(gds(name))
    assert len(tiles) == 2
    assert [t.ok for t in tiles] == [i != bad for i in range(2)]
    assert rings.main([gds(name)]) != 0


def test_two_rows_of_fingers_one_tile(gds):
    (tile,) = rings.check_file(gds("two_rows_one_ring"))
    assert tile.ok and tile.devices == 4 and tile.active_areas == 2


# isolated tiles
@pytest.mark.parametrize("name", ["iso_complete", "iso_lv_complete", "iso_dnwell_1dbu_inside_nwell"])
def test_isolated_tile_with_three_rings_passes(gds, name):
    (tile,) = rings.check_file(gds(name))
    assert tile.ok and tile.isolated and tile.channel == "n"
    assert tile.verdict == "ok: p-well tap ring, n-well ring, outer p-tap ring"


@pytest.mark.parametrize(
    "name, status",
    [
        ("iso_no_nwell_ring", rings.NO_NWELL_RING),
        ("iso_nwell_gap_1dbu", rings.NO_NWELL_RING),
        ("iso_ntap_gap_1dbu", rings.NO_NWELL_RING),
        ("iso_dnwell_past_nwell_1dbu", rings.NO_NWELL_RING),
        ("iso_dnwell_flush_nwell", rings.NO_NWELL_RING),
        ("iso_ntap_on_other_nwell", rings.NO_NWELL_RING),
        ("iso_no_outer_ring", rings.NO_OUTER_RING),
        ("iso_outer_ring_short", rings.NO_OUTER_RING),
        ("iso_outer_ring_over_other_dnwell", rings.NO_OUTER_RING),
        ("iso_lv_no_outer_ring", rings.NO_OUTER_RING),
        ("iso_no_pwell_ring", rings.NO_PWELL_RING),
        ("iso_part_dnwell", rings.PART_DNWELL),
    ],
)
def test_isolated_tile_missing_a_ring_fails(gds, name, status):
    (tile,) = rings.check_file(gds(name))
    assert not tile.ok and tile.isolated and tile.status == status
    assert rings.main([gds(name)]) == 1


def test_isolated_verdicts():
    def verdict(status):
        return rings.TileResult((0, 0, 1, 1), "n", 1, 1, status, None, isolated=True).verdict

    assert verdict(rings.NO_NWELL_RING) == "FAIL: deep n-well without its n-well ring"
    assert verdict(rings.NO_OUTER_RING) == "FAIL: isolated tile without an outer p-tap ring"
    assert verdict(rings.NO_PWELL_RING) == "FAIL: isolated tile without its p-well tap ring"
    assert verdict(rings.PART_DNWELL) == "FAIL: active area only partly over deep n-well"
    assert verdict("garbled") == "FAIL: garbled"


@pytest.mark.parametrize(
    "name, bad", [("iso_two_tiles_first_no_outer", 0), ("iso_two_tiles_second_no_outer", 1)]
)
def test_one_of_two_isolated_tiles_without_outer_ring_fails(gds, name, bad):
    tiles = rings.check_file(gds(name))
    assert [t.ok for t in tiles] == [i != bad for i in range(2)]
    assert tiles[bad].status == rings.NO_OUTER_RING
    assert [round(t.bbox[0]) for t in tiles] == [0, 14]


@pytest.mark.parametrize("order", [1, -1])
def test_innermost_hole_wins_in_either_order(order):
    def ring(x1, y1, x2, y2, width):
        hole = kdb.Box(x1 + width, y1 + width, x2 - width, y2 - width)
        return kdb.Region(kdb.Box(x1, y1, x2, y2)) - kdb.Region(hole)

    small = rings._ring_holes("p-tap", ring(-1000, -1000, 2000, 2000, 290), 0)
    large = rings._ring_holes("p-tap", ring(-5000, -5000, 6000, 6000, 290), 1)
    holes = (small + large)[::order]
    active = kdb.Polygon(kdb.Box(0, 0, 1000, 1000))
    assert rings._innermost(active, holes).uid == 0


def test_low_voltage_device_outside_deep_nwell_is_not_judged(gds):
    (tile,) = rings.check_file(gds("iso_lv_outside_dnwell"))
    assert tile.ok and tile.isolated and tile.bbox[0] == pytest.approx(0.0)


def test_isolated_output_lines(gds, capsys):
    path = gds("iso_two_tiles_second_no_outer")
    assert rings.main([path]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"{path}: tile (0.000, 0.000)-(1.600, 1.000) um  isolated n-channel  1 device  "
        "ok: p-well tap ring, n-well ring, outer p-tap ring",
        f"{path}: tile (14.000, 0.000)-(15.600, 1.000) um  isolated n-channel  1 device  "
        "FAIL: isolated tile without an outer p-tap ring",
        f"{path}: 2 tiles, 1 ok, 1 failed: FAIL",
    ]


# files that cannot be judged
def test_missing_file_fails(tmp_path, capsys):
    path = str(tmp_path / "nope.gds")
    with pytest.raises(rings.RingCheckError, match="no such file"):
        rings.check_file(path)
    assert rings.main([path]) != 0
    assert "ERROR" in capsys.readouterr().out


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(rings.RingCheckError, match="empty"):
        rings.check_file(str(path))
    assert rings.main([str(path)]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((CASES / "nch_ptap_ring.case").read_bytes())
    with pytest.raises(rings.RingCheckError):
        rings.check_file(str(path))
    assert rings.main([str(path)]) != 0


def test_truncated_gds_fails(gds, tmp_path):
    good = Path(gds("nch_ptap_ring")).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(good[: len(good) // 2])
    with pytest.raises(rings.RingCheckError):
        rings.check_file(str(path))


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    kdb.Layout().write(str(path))
    with pytest.raises(rings.RingCheckError, match="no top cell"):
        rings.check_file(str(path))
    assert rings.main([str(path)]) != 0


def test_no_gate_fails(gds):
    with pytest.raises(rings.RingCheckError, match="no tile"):
        rings.check_file(gds("no_gate"))
    assert rings.main([gds("no_gate")]) != 0


# command line
def test_several_files_any_failure_fails(gds, capsys):
    good, bad = gds("nch_ptap_ring"), gds("nch_no_ring")
    assert rings.main([good]) == 0
    assert rings.main([good, bad]) == 1
    assert rings.main([bad, good]) == 1
    out = capsys.readouterr().out
    assert "FAIL: no ring" in out and "ok: p-tap ring" in out


def test_output_lines(gds, capsys):
    path = gds("two_tiles_first_unringed")
    assert rings.main([path]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        f"{path}: tile (0.000, 0.000)-(1.600, 1.000) um  n-channel  1 device  FAIL: no ring (needs p-tap ring)",
        f"{path}: tile (8.000, 0.000)-(9.600, 1.000) um  n-channel  1 device  ok: p-tap ring",
        f"{path}: 2 tiles, 1 ok, 1 failed: FAIL",
    ]


def test_run_as_module(gds, tmp_path):
    def run(*files):
        return subprocess.run(
            [sys.executable, "-m", "medwell.checks.rings", *files],
            cwd=ROOT, capture_output=True, text=True, timeout=120,
        )

    ok = run(gds("pch_nwell_ring"))
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert "p-channel  1 device  ok: n-well ring" in ok.stdout
    assert run(gds("pch_nwell_ring"), gds("pch_in_ptap_ring")).returncode != 0
    assert run(str(tmp_path / "missing.gds")).returncode != 0
    assert run().returncode != 0
