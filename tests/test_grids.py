"""Routing grids of medwell.tech.grids."""

from laygo2.object.grid import RoutingGrid
from laygo2.object.physical import Rect

from medwell.tech.grids import routing_grids, wire
from medwell.tech.layers import layer


def drawn_box(rect):
    """Rect as laygo2's Magic export paints it: the centre line grown by its extensions."""
    (x0, y0), (x1, y1) = rect.bbox.tolist()
    return [[x0 - rect.hextension, y0 - rect.vextension], [x1 + rect.hextension, y1 + rect.vextension]]


def test_routing_grids_build():
    grids = routing_grids(500, [1000, 3000], 800, 12000)
    assert list(grids) == ["li1", "met1", "met2", "met3"]
    assert all(isinstance(grid, RoutingGrid) for grid in grids.values())
    assert grids["met2"].hgrid.elements.tolist() == [1000, 3000, 12000]


def test_met2_wire():
    # tracks at x = 140 + 780 m (source/drain column centres), y = 1000 on strap 0, 800 wide
    met2 = routing_grids(500, [1000, 3000], 800, 12000)["met2"]
    rect = wire(met2, 0, 0, 3, 0)
    assert isinstance(rect, Rect)
    assert list(rect.layer) == layer("met2")
    assert drawn_box(rect) == [[140, 600], [2480, 1400]]


def test_met3_wire():
    # stripes at x = 600 + 1600 m, 1200 wide, from strap 0 up to the tile top
    met3 = routing_grids(500, [1000, 3000], 800, 12000)["met3"]
    rect = wire(met3, 1, 0, 1, 2)
    assert list(rect.layer) == layer("met3")
    assert drawn_box(rect) == [[1600, 1000], [2800, 12000]]
