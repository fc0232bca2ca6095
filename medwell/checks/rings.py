"""Ring enclosure check for the switch and isolated tiles (SKY130)."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import klayout.db as kdb

from medwell.checks.gds import layers, read_top

LAYERS = layers("nwell", "dnwell", "diff", "tap", "poly", "hvi", "nsdm", "psdm")

# ring kind each channel kind needs
RING_FOR_CHANNEL = {"n": "p-tap", "p": "n-well"}
CHANNEL_NAME = {"n": "n-channel", "p": "p-channel"}

# unringed active areas closer than this (um, bounding-box distance) form one tile
CLUSTER_UM = 3.0

# tile status codes
OK = "ok"
NO_RING = "no-ring"
WRONG_KIND = "wrong-kind"
OTHER_WELL = "other-well"
PART_DNWELL = "part-dnwell"
NO_PWELL_RING = "no-pwell-ring"
NO_NWELL_RING = "no-nwell-ring"
NO_OUTER_RING = "no-outer-ring"

ISOLATED_VERDICT = {
    OK: "ok: p-well tap ring, n-well ring, outer p-tap ring",
    PART_DNWELL: "FAIL: active area only partly over deep n-well",
    NO_PWELL_RING: "FAIL: isolated tile without its p-well tap ring",
    NO_NWELL_RING: "FAIL: deep n-well without its n-well ring",
    NO_OUTER_RING: "FAIL: isolated tile without an outer p-tap ring",
}


class RingCheckError(Exception):
    """The file cannot be judged (missing, unreadable, no tile, ...)."""


@dataclass(frozen=True)
class TileResult:
    bbox: tuple[float, float, float, float]  # um: left, bottom, right, top of its active areas
    channel: str  # "n" or "p"
    devices: int  # number of gates
    active_areas: int
    status: str  # one of the status codes above
    ring: str | None  # ring kind found: the right one (ok, other-well), the wrong one (wrong-kind)
    isolated: bool = False  # n-channel over deep n-well

    @property
    def ok(self) -> bool:
        return self.status == OK

    @property
    def verdict(self) -> str:
        if self.isolated:
            return ISOLATED_VERDICT.get(self.status, f"FAIL: {self.status}")
        need = RING_FOR_CHANNEL[self.channel]
        if self.status == OK:
            return f"ok: {self.ring} ring"
        if self.status == NO_RING:
            return f"FAIL: no ring (needs {need} ring)"
        if self.status == WRONG_KIND:
            return f"FAIL: wrong ring kind ({self.ring} ring, needs {need} ring)"
        if self.status == OTHER_WELL:
            return "FAIL: n-well ring is not on the device's n-well"
        return f"FAIL: {self.status}"

    def line(self) -> str:
        x1, y1, x2, y2 = self.bbox
        n = self.devices
        kind = ("isolated " if self.isolated else "") + CHANNEL_NAME[self.channel]
        return (
            f"tile ({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f}) um  "
            f"{kind}  {n} device{'s' if n != 1 else ''}  {self.verdict}"
        )


def load_top(path: str) -> tuple[kdb.Layout, kdb.Cell]:
    """Read a GDS file and return (layout, its single top cell)."""
    return read_top(path, RingCheckError)


def layer_region(layout: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    """All shapes of one layer under the top cell, flattened and merged."""
    ln, dt = LAYERS[name]
    index = layout.find_layer(ln, dt)
    if index is None:
        return kdb.Region()
    region = kdb.Region(top.begin_shapes_rec(index))
    return region.merged()


def _polygons(region: kdb.Region) -> list[kdb.Polygon]:
    return [kdb.Polygon(p) for p in region.each_merged()]


def _inside(poly: kdb.Polygon, container: kdb.Polygon) -> bool:
    return not kdb.Region(poly).inside(kdb.Region(container)).is_empty()


@dataclass
class _Hole:
    uid: int
    kind: str  # ring kind
    ring: kdb.Polygon  # the merged ring polygon owning the hole
    hole: kdb.Polygon  # the hole, as a filled polygon
    area: int


def _ring_holes(kind: str, ring_region: kdb.Region, start_uid: int) -> list[_Hole]:
    holes = []
    uid = start_uid
    for ring in _polygons(ring_region):
        for h in range(ring.holes()):
            hole = kdb.Polygon(list(ring.each_point_hole(h)))
            holes.append(_Hole(uid, kind, ring, hole, hole.area()))
            uid += 1
    return holes


def _innermost(active: kdb.Polygon, holes: list[_Hole]) -> _Hole | None:
    best = None
    bbox = active.bbox()
    for h in holes:
        if not bbox.inside(h.hole.bbox()):
            continue
        if _inside(active, h.hole) and (best is None or h.area < best.area):
            best = h
    return best


def _isolated(active: kdb.Polygon, dnwells: list[kdb.Polygon], nwells: list[kdb.Polygon],
              holes: dict[str, list[_Hole]]) -> tuple[str, tuple]:
    """Status of an n-channel active area over deep n-well, and what names its tile."""
    index = next((k for k, d in enumerate(dnwells) if _inside(active, d)), None)
    if index is None:
        return PART_DNWELL, ()
    dnwell = dnwells[index]

    inner = _innermost(active, holes["p-tap"])
    if inner is None or not _inside(inner.ring, dnwell):
        return NO_PWELL_RING, (index,)

    # a deep n-well edge flush with the n-well edge counts as outside it
    edge = kdb.Edges(list(dnwell.each_edge(0)))
    well = next((w for w in nwells if edge.outside_part(kdb.Region(w)).is_empty()), None)
    taps = [h for h in holes["n-well"] if _inside(active, h.hole)]
    if well is None or all(kdb.Region(h.ring).interacting(kdb.Region(well)).is_empty() for h in taps):
        return NO_NWELL_RING, (index,)

    if not any(_inside(dnwell, h.hole) and _inside(well, h.hole) for h in holes["outer"]):
        return NO_OUTER_RING, (index,)
    return OK, (index, inner.uid)


def _cluster(boxes: list[kdb.Box], distance: int) -> list[list[int]]:
    """Group box indices whose boxes are within `distance` of each other."""
    parent = list(range(len(boxes)))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    grown = [b.enlarged(distance // 2 + distance % 2, distance // 2 + distance % 2) for b in boxes]
    for i in range(len(boxes)):
        for j in range(i + 1, len(boxes)):
            if grown[i].overlaps(grown[j]) or grown[i].touches(grown[j]):
                parent[find(i)] = find(j)
    groups: dict[int, list[int]] = {}
    for i in range(len(boxes)):
        groups.setdefault(find(i), []).append(i)
    return list(groups.values())


def check_layout(layout: kdb.Layout, top: kdb.Cell) -> list[TileResult]:
    """Per-tile results for one top cell; raises RingCheckError if no tile."""
    dbu = layout.dbu
    reg = {name: layer_region(layout, top, name) for name in LAYERS}
    nwell, dnwell = reg["nwell"], reg["dnwell"]

    # 5 V gates, and 1.8 V n-channel gates over deep n-well
    crossings = (reg["poly"] & reg["diff"]).merged()
    low = crossings.not_inside(reg["hvi"])
    low_isolated = reg["diff"].interacting(low).interacting(dnwell).not_inside(nwell)
    gates = crossings.inside(reg["hvi"]) + low.interacting(low_isolated)
    actives = _polygons(reg["diff"].interacting(gates))
    if not actives:
        raise RingCheckError("no tile found (no 5 V gate under hvi and no n-channel gate over deep n-well)")

    # A ring counts only through a hole in its merged polygon, so a gap of one
    # database unit in the tap, or in the well under it, leaves no ring.
    ptap = ((reg["tap"] & reg["psdm"]) - nwell).merged()
    rings = {
        "p-tap": ptap,
        "n-well": ((reg["tap"] & reg["nsdm"]) & nwell).merged(),
        "outer": (ptap - dnwell).merged(),
    }
    holes: dict[str, list[_Hole]] = {}
    uid = 0
    for kind, region in rings.items():
        holes[kind] = _ring_holes(kind, region, uid)
        uid += len(holes[kind])
    nwells = _polygons(nwell)
    dnwells = _polygons(dnwell)

    # classify every active area
    groups: dict[tuple, list[int]] = {}
    info = []
    for i, active in enumerate(actives):
        ar = kdb.Region(active)
        channel = "p" if not ar.inside(nwell).is_empty() else "n"
        ndev = gates.interacting(ar).count()
        if channel == "n" and not ar.interacting(dnwell).is_empty():
            status, where = _isolated(active, dnwells, nwells, holes)
            key = (channel, True, status, "p-tap" if status == OK else None, where)
            info.append(ndev)
            groups.setdefault(key, []).append(i)
            continue
        need = RING_FOR_CHANNEL[channel]
        other = RING_FOR_CHANNEL["n" if channel == "p" else "p"]
        right = _innermost(active, holes[need])
        if right is not None and channel == "p":
            well = next((w for w in nwells if _inside(active, w)), None)
            if well is None or kdb.Region(right.ring).interacting(kdb.Region(well)).is_empty():
                key = (channel, False, OTHER_WELL, need, right.uid)
            else:
                key = (channel, False, OK, need, right.uid)
        elif right is not None:
            key = (channel, False, OK, need, right.uid)
        else:
            wrong = _innermost(active, holes[other])
            if wrong is not None:
                key = (channel, False, WRONG_KIND, other, wrong.uid)
            else:
                key = (channel, False, NO_RING, None, None)
        info.append(ndev)
        groups.setdefault(key, []).append(i)

    tiles: list[TileResult] = []
    for (channel, isolated, status, ring, where), members in groups.items():
        if status == OK or (isolated and where):
            clusters = [members]
        else:
            boxes = [actives[i].bbox() for i in members]
            clusters = [[members[k] for k in c] for c in _cluster(boxes, round(CLUSTER_UM / dbu))]
        for cl in clusters:
            box = kdb.Box()
            for i in cl:
                box += actives[i].bbox()
            tiles.append(
                TileResult(
                    bbox=(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
                    channel=channel,
                    devices=sum(info[i] for i in cl),
                    active_areas=len(cl),
                    status=status,
                    ring=ring,
                    isolated=isolated,
                )
            )
    tiles.sort(key=lambda t: (round(t.bbox[0], 6), round(t.bbox[1], 6), t.channel))
    return tiles


def check_file(path: str) -> list[TileResult]:
    """Per-tile results of one GDS file; raises RingCheckError if it cannot be judged."""
    layout, top = load_top(path)
    return check_layout(layout, top)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m medwell.checks.rings",
        description="Check that every switch and isolated tile lies inside closed rings of the right kind.",
        epilog="Exit status: 0 every tile ringed, 1 a tile lacks a ring, 2 a file could not be judged.",
    )
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)

    worst = 0
    for path in args.files:
        try:
            tiles = check_file(path)
        except RingCheckError as e:
            print(f"{path}: ERROR: {e}")
            worst = max(worst, 2)
            continue
        for t in tiles:
            print(f"{path}: {t.line()}")
        bad = sum(1 for t in tiles if not t.ok)
        verdict = "FAIL" if bad else "ok"
        n = len(tiles)
        print(f"{path}: {n} tile{'s' if n != 1 else ''}, {n - bad} ok, {bad} failed: {verdict}")
        if bad:
            worst = max(worst, 1)
    return worst


if __name__ == "__main__":
    sys.exit(main())
