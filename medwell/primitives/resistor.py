"""resistor_string: res_xhigh_po units in series with a tap at every joint, in a p-tap ring."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin

from medwell.primitives.params import ParameterError, check_at_least, check_count, to_nm, um_text
from medwell.primitives.rings import ring_elements
from medwell.tech.layers import layer
from medwell.tech.templates import (
    TAP_METAL1_WIDTH, TAP_WIDTH, TEMPLATES, XRES_HEAD, XRES_METAL1_INSET, rect,
)

# the kit's fixed widths of sky130_fd_pr__res_xhigh_po, nm, and the model's suffix (rpm.1b to rpm.1f)
WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}
MODEL_PREFIX = "sky130_fd_pr__res_xhigh_po_"

# Magic extracts l as the drawn body plus 0.16 um, because the kit's POLYRES marker reaches
# 80 nm into each head; l is measured between the front ends of the two slot licons.
HEAD_OFFSET = 160

# Magic's uhrpoly width rule also holds along the body, so the body is at least 0.35 um long
LEAST_BODY = 350
LEAST_LENGTH = LEAST_BODY + HEAD_OFFSET

# row and ring, nm
SEGMENT_GAP = 450
RING_MARGIN = 1000          # poly.9 asks 480 from resistor to tap
DUMMIES = 1                 # at each end of the row


@dataclass(frozen=True)
class Params:
    units: int
    width: int
    length: int

    @property
    def model(self):
        return MODEL_PREFIX + WIDTHS[self.width]

    @property
    def body(self):
        return self.length - HEAD_OFFSET


def check_params(units, w, l):
    """Parameters in nm, or ParameterError naming the parameter and its limit."""
    units = check_count("units", units)
    width = to_nm("w", w)
    if width not in WIDTHS:
        kit = ", ".join(f"{value / 1000:g}" for value in WIDTHS)
        raise ParameterError(f"w={w} um is not a width of the kit's res_xhigh_po models ({kit} um)")
    length = check_at_least("l", to_nm("l", l), LEAST_LENGTH,
                            "0.35 um of body between the heads, plus 0.16 um")
    return Params(units, width, length)


def cell_name(params):
    return f"resistor_string_n{params.units}_w{um_text(params.width)}_l{um_text(params.length)}"


def port_names(units):
    """The string's ends, the taps from A towards B, then the substrate."""
    return ["A"] + [f"T{tap}" for tap in range(1, units)] + ["B", "SUB"]


def _pin(box, net):
    return Pin(xy=np.array(box, dtype=int), layer=layer("met1", "pin"), netname=net)


def build_string(units, w, l):
    """One resistor string. Returns (cellname, objects, ports); nothing is written here."""
    params = check_params(units, w, l)
    width, body = params.width, params.body
    pitch = width + SEGMENT_GAP
    height = 2 * XRES_HEAD + body
    segments = params.units + 2 * DUMMIES
    grid = PlacementGrid(
        name="xres", vgrid=OneDimGrid(name="xres_x", scope=[0, pitch], elements=[0]),
        hgrid=OneDimGrid(name="xres_y", scope=[0, height], elements=[0]))
    objects = []

    # segments side by side, a dummy at each end
    for column in range(segments):
        instance = TEMPLATES["xres_segment"].generate(
            name=f"segment_{column}", params=dict(w=width, body=body))
        instance.xy = grid[column, 0]
        objects.append(instance)

    # head metal of column c at the bottom (end 0) or top (end 1)
    metal_x, metal_y = XRES_METAL1_INSET

    def head(column, end):
        x0 = column * pitch + metal_x
        y0 = end * (XRES_HEAD + body) + metal_y
        return [[x0, y0], [x0 + width - 2 * metal_x, y0 + XRES_HEAD - 2 * metal_y]]

    # joints alternate top and bottom; tap k joins unit k-1 to unit k
    pins = []
    for tap in range(1, params.units):
        left = DUMMIES + tap - 1
        end = 1 if tap % 2 else 0
        (x0, y0), _ = head(left, end)
        _, (x1, y1) = head(left + 1, end)
        objects.append(rect("met1", x0, y0, x1, y1))
        pins.append(_pin([[x0, y0], [x1, y1]], f"T{tap}"))
    pins.insert(0, _pin(head(DUMMIES, 0), "A"))
    last = DUMMIES + params.units - 1
    pins.insert(params.units, _pin(head(last, 1 if params.units % 2 else 0), "B"))

    # p-tap ring to the substrate
    row_right = segments * pitch - SEGMENT_GAP
    inner = [[-RING_MARGIN, -RING_MARGIN], [row_right + RING_MARGIN, height + RING_MARGIN]]
    ring, _, ring_pin = ring_elements("ptap_ring", inner, "sub", "lv")
    objects += ring
    pins.append(_pin(ring_pin, "SUB"))

    # both heads of each dummy go out to the ring's met1 on their own side
    ring_metal = TAP_WIDTH // 2 + TAP_METAL1_WIDTH // 2
    for column, outward in ((0, -1), (segments - 1, 1)):
        for end in (0, 1):
            (x0, y0), (x1, y1) = head(column, end)
            if outward < 0:
                x0 = inner[0][0] - ring_metal
            else:
                x1 = inner[1][0] + ring_metal
            objects.append(rect("met1", x0, y0, x1, y1))

    return cell_name(params), objects + pins, port_names(params.units)
