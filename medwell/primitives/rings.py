"""ptap_ring and nwell_ring: closed tap rings around an inner box."""

import numpy as np
from laygo2.object.physical import Pin, Rect

from medwell.primitives.params import ParameterError, check_at_least, to_nm, um_text
from medwell.tech.layers import layer
from medwell.tech.rules import RULES
from medwell.tech.templates import TAP_METAL1_WIDTH, TAP_WIDTH, TEMPLATES

KINDS = {"ptap_ring": "p", "nwell_ring": "n"}

# n-well around an n tap, hvdifftap.19
NWELL_ENCLOSURE = RULES["hvdifftap.19"]


def ring_cell_name(kind, width_nm, height_nm):
    return f"{kind}_w{um_text(width_nm)}_h{um_text(height_nm)}"


def ring_elements(kind, box, name="ring", flavour="hv", well=True):
    """Tap segments (and n-well) of a ring whose inner edge is box [[x0, y0], [x1, y1]] in nm.

    well=False leaves the n-well out, for a caller that draws its own.

    Returns (elements, outer_box, pin_rect) with pin_rect the met1 of the bottom segment.
    """
    tap_kind = KINDS[kind]
    (x0, y0), (x1, y1) = box
    outer = [[x0 - TAP_WIDTH, y0 - TAP_WIDTH], [x1 + TAP_WIDTH, y1 + TAP_WIDTH]]
    (ox0, oy0), (ox1, oy1) = outer
    segment = TEMPLATES["tap5_segment"]
    elements = []

    # bottom and top run the full outer width, left and right fill between them
    placements = [
        ("bottom", ox0, oy0, dict(length=ox1 - ox0)),
        ("top", ox0, y1, dict(length=ox1 - ox0)),
        ("left", ox0, y0, dict(length=y1 - y0, vertical=True, joined=True)),
        ("right", x1, y0, dict(length=y1 - y0, vertical=True, joined=True)),
    ]
    for side, x, y, params in placements:
        instance = segment.generate(name=f"{name}_{side}", params=dict(kind=tap_kind, flavour=flavour, **params))
        instance.xy = np.array([x, y])
        elements.append(instance)

    if tap_kind == "n" and well:
        margin = NWELL_ENCLOSURE
        well = [
            (ox0 - margin, oy0 - margin, ox1 + margin, y0 + margin),
            (ox0 - margin, y1 - margin, ox1 + margin, oy1 + margin),
            (ox0 - margin, y0 + margin, x0 + margin, y1 - margin),
            (x1 - margin, y0 + margin, ox1 + margin, y1 - margin),
        ]
        for wx0, wy0, wx1, wy1 in well:
            elements.append(Rect(xy=np.array([[wx0, wy0], [wx1, wy1]]), layer=layer("nwell")))

    middle = oy0 + TAP_WIDTH // 2
    half = TAP_METAL1_WIDTH // 2
    pin_rect = [[ox0, middle - half], [ox1, middle + half]]
    return elements, outer, pin_rect


def body_pin(pin_rect):
    return Pin(xy=np.array(pin_rect), layer=layer("met1", "pin"), netname="B")


def build_ring(kind, width, height):
    """A bare ring cell around a width x height um hole. Returns (cellname, objects, ports)."""
    if kind not in KINDS:
        raise ParameterError(f"kind={kind!r} is not one of {', '.join(sorted(KINDS))}")
    least = 2 * RULES["li.3"]
    width_nm = check_at_least("width", to_nm("width", width), least, "li.3")
    height_nm = check_at_least("height", to_nm("height", height), least, "li.3")
    elements, _, pin_rect = ring_elements(kind, [[0, 0], [width_nm, height_nm]])
    return ring_cell_name(kind, width_nm, height_nm), elements + [body_pin(pin_rect)], ["B"]
