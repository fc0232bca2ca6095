"""Net check for bare guard-ring cells, which LVS refuses because they hold no device."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from medwell.checks.gds import layers, read_top
from medwell.tech.layers import GDS

LAYERS = layers("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm")
REQUIRED = ("tap", "licon1", "li1", "mcon", "met1")
CONDUCTORS = ("tap", "licon1", "li1", "mcon", "met1", "nwell")
STACK = (("tap", "licon1"), ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"))
MET1_LABEL_LAYERS = (GDS["met1_label"], GDS["met1_pin"])
LABEL = "B"


class RingNetError(Exception):
    pass


def load_top(path: Path) -> tuple[kdb.Layout, kdb.Cell]:
    layout, top = read_top(path, RingNetError)
    missing = [name for name in REQUIRED if layout.find_layer(*LAYERS[name]) is None]
    if missing:
        raise RingNetError(f"no {', '.join(missing)} layer")

    # flat, so that every net and label is seen on the top cell
    top.flatten(True)
    return layout, top


def check(path: Path) -> list[tuple[int, str]]:
    """Return the broken rules of one file as (rule number, text) pairs."""
    layout, top = load_top(path)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}

    # connectivity
    for name in CONDUCTORS:
        l2n.connect(regions[name])
    for lower, upper in STACK:
        l2n.connect(regions[lower], regions[upper])
    well_tie = regions["tap"] & regions["nsdm"] & regions["nwell"]
    l2n.register(well_tie, "well_tie")
    l2n.connect(regions["tap"], well_tie)
    l2n.connect(well_tie, regions["nwell"])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = list(circuit.each_net()) if circuit else []

    # labels
    texts = [(shape.text, layout.get_info(index))
             for index in layout.layer_indexes()
             for shape in top.shapes(index).each(kdb.Shapes.STexts)]
    label_nets = set()
    for text, info in texts:
        if text.string == LABEL and (info.layer, info.datatype) in MET1_LABEL_LAYERS:
            net = l2n.probe_net(regions["met1"], kdb.Point(text.x, text.y))
            label_nets.add(net.cluster_id if net else None)
    others = sorted({text.string for text, _ in texts} - {LABEL})

    holes = sum(polygon.holes() for polygon in regions["tap"].merged().each())

    broken = []
    if len(nets) != 1:
        broken.append((1, f"{len(nets)} nets"))
    if others:
        broken.append((2, f"other label text {', '.join(repr(text) for text in others)}"))
    if not label_nets:
        broken.append((2, f"no label {LABEL} on met1"))
    elif None in label_nets:
        broken.append((2, f"label {LABEL} off met1"))
    elif len(label_nets) > 1:
        broken.append((2, f"label {LABEL} on {len(label_nets)} nets"))
    if not (regions["poly"] & regions["diff"]).is_empty():
        broken.append((3, "poly over diff"))
    if holes != 1:
        broken.append((4, f"tap has {holes} holes, not 1"))
    return broken


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            broken = check(path)
        except Exception as error:
            # a crash inside klayout must not read as a rule failure
            print(f"{path.stem}: ERROR {error}")
            status = 2
            continue
        if broken:
            print(f"{path.stem}: FAIL {'; '.join(f'rule {rule}: {text}' for rule, text in broken)}")
            status = max(status, 1)
        else:
            print(f"{path.stem}: one net {LABEL}, closed, no device: ok")
    return status


if __name__ == "__main__":
    sys.exit(main())
