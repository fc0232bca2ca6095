"""Placement and routing grids for the 5 V tiles."""

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from medwell.tech.layers import layer
from medwell.tech.rules import RULES
from medwell.tech.templates import METAL1_SD_WIDTH, ROW_GAP, SD_WIDTH, TEMPLATES

# met3 stripes over a tile, nm
METAL3_WIDTH = 1200
METAL3_PITCH = METAL3_WIDTH + 400


def finger_pitch(length):
    return SD_WIDTH + length


def placement_grid(width, length):
    """Columns alternate source/drain (even m) and gate (odd m); rows step by n."""
    pitch = finger_pitch(length)
    vertical = OneDimGrid(name="mos5_x", scope=[0, pitch], elements=[0, SD_WIDTH])
    horizontal = OneDimGrid(name="mos5_y", scope=[0, width + ROW_GAP], elements=[0])
    return PlacementGrid(name="mos5", vgrid=vertical, hgrid=horizontal)


def _grid(name, vertical_pitch, vertical_offset, horizontal, vertical_layer, horizontal_layer,
          vertical_width, horizontal_widths):
    """One routing grid: vertical tracks at a fixed pitch, horizontal tracks at given y."""
    scope_y = horizontal[-1] + 1
    vgrid = OneDimGrid(name=name + "_x", scope=[0, vertical_pitch], elements=[vertical_offset])
    hgrid = OneDimGrid(name=name + "_y", scope=[0, scope_y], elements=list(horizontal))
    count = len(horizontal)
    via = TEMPLATES["via_array"]
    return RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=CircularMapping([vertical_width]),
        hwidth=CircularMapping(list(horizontal_widths)),
        vextension=CircularMapping([0]), hextension=CircularMapping([0] * count),
        vlayer=CircularMapping([layer(vertical_layer)], dtype=object),
        hlayer=CircularMapping([layer(horizontal_layer)] * count, dtype=object),
        pin_vlayer=CircularMapping([layer(vertical_layer, "pin")], dtype=object),
        pin_hlayer=CircularMapping([layer(horizontal_layer, "pin")] * count, dtype=object),
        viamap=CircularMappingArray(elements=[[via] * count], dtype=object),
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None] * count, dtype=object),
        primary_grid="vertical",
    )


def routing_grids(length, strap_centres, strap_height, top):
    """li1/met1 on the source/drain columns, met2 straps across a row, met3 stripes over the tile.

    strap_centres are the met2 strap centre lines of one tile, bottom up; top is the tile's
    height, which closes the vertical scopes.
    """
    pitch = finger_pitch(length)
    centre = SD_WIDTH // 2
    rows = [0, top]
    return {
        "li1": _grid("li1", pitch, centre, rows, "li1", "li1", RULES["li.1"], [RULES["li.1"]] * 2),
        "met1": _grid("met1", pitch, centre, rows, "met1", "met1", METAL1_SD_WIDTH, [METAL1_SD_WIDTH] * 2),
        "met2": _grid("met2", pitch, centre, list(strap_centres) + [top], "met1", "met2",
                      METAL1_SD_WIDTH, [strap_height] * (len(strap_centres) + 1)),
        "met3": _grid("met3", METAL3_PITCH, METAL3_WIDTH // 2, list(strap_centres) + [top], "met3", "met2",
                      METAL3_WIDTH, [strap_height] * (len(strap_centres) + 1)),
    }


def wire(grid, m0, n0, m1, n1):
    """Straight wire between two grid points, as laygo2 Rect."""
    return grid.route(mn=[np.array([m0, n0]), np.array([m1, n1])], via_tag=[False, False])
