"""laygo2 templates of the 5 V MOS finger, its gate bar, tap segments and via arrays."""

import numpy as np
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from medwell.tech.layers import layer
from medwell.tech.rules import RULES

LIBNAME = "medwell"

# finger cross-section, nm
SD_WIDTH = 2 * RULES["licon.11"] + RULES["licon.1"]          # 280, source/drain column
CONTACT_END = RULES["licon.5c"]                              # contact ends inside diff
METAL1_SD_WIDTH = 260                                        # fits a via1 (via.1a + 2 * via.4a)

# gate bar between two rows: the poly contact keeps licon.9 + psdm.5a (235) from both diffs
BAR_CONTACT_SPACE = 235
ROW_GAP = 2 * BAR_CONTACT_SPACE + RULES["licon.1"]           # 640, diff to diff across a shared bar
BAR_POLY = (RULES["poly.8"], ROW_GAP - RULES["poly.8"])
BAR_CONTACT = (BAR_CONTACT_SPACE, BAR_CONTACT_SPACE + RULES["licon.1"])
BAR_METAL1 = (BAR_CONTACT[0] - RULES["m1.4"], BAR_CONTACT[1] + RULES["m1.4"])

# tap ring cross-section, nm
TAP_WIDTH = RULES["licon.1"] + 2 * RULES["licon.7"]          # 410
TAP_METAL1_WIDTH = RULES["ct.1"] + 2 * RULES["m1.5"]         # 290
TAP_CONTACT_INSET = 200                                      # contact stripes stop short of corners

# precision resistor segment, nm: a head holds one slot licon with li.5 at both ends
XRES_HEAD = RULES["licon.1c"] + 2 * RULES["li.5"]            # 2160
XRES_MCON_INSET = (90, 100)
XRES_METAL1_INSET = (XRES_MCON_INSET[0] - RULES["m1.4"], XRES_MCON_INSET[1] - RULES["m1.5"])


def rect(name, x0, y0, x1, y1):
    """A laygo2 rectangle on one of our layers, corners in nm."""
    return Rect(xy=np.array([[x0, y0], [x1, y1]], dtype=int), layer=layer(name))



def _make_template(name, draw):
    """Wrap draw(params) -> (bbox, rects) as a laygo2 template."""

    def bbox(params):
        return np.asarray(draw(params)[0], dtype=int)

    def pins(params):
        return dict()

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        box, rects = draw(params)
        box = np.asarray(box, dtype=int)
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname=template_name, xy=np.array([0, 0]),
            native_elements=rects, shape=shape, pitch=pitch, transform=transform,
            unit_size=box[1] - box[0], pins=dict(), params=params,
        )

    template_name = name
    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


# diffusion and contact by channel kind and flavour: "hv" is 5 V under hvi, "lv" is the 1.8 V
# low-threshold nfet, "svt" the 1.8 V standard-threshold nfet and pfet
DIFFUSIONS = {
    ("n", "hv"): ("ndiff5", "ndiff5_contact"),
    ("p", "hv"): ("pdiff5", "pdiff5_contact"),
    ("n", "lv"): ("ndiff", "ndiff_contact"),
    ("n", "svt"): ("ndiff", "ndiff_contact"),
    ("p", "svt"): ("pdiff", "pdiff_contact"),
}
TAPS = {
    ("p", "hv"): ("ptap5", "ptap5_contact"),
    ("n", "hv"): ("ntap5", "ntap5_contact"),
    ("p", "lv"): ("ptap", "ptap_contact"),
    ("n", "lv"): ("ntap", "ntap_contact"),
    ("p", "svt"): ("ptap", "ptap_contact"),
}
# a 1.8 V channel is painted as its own device type: "lv" the low-threshold nfet, "svt" the plain one
CHANNELS = {("n", "lv"): "nfet_lvt", ("n", "svt"): "nfet"}


def _diff_names(kind, flavour="hv"):
    return DIFFUSIONS[kind, flavour]


# gate finger
def draw_gate(params):
    kind, width, length = params["kind"], params["w"], params["l"]
    flavour = params.get("flavour", "hv")
    diff, _ = _diff_names(kind, flavour)
    rects = {
        "diff": rect(diff, 0, 0, length, width),
        "poly": rect("poly", 0, -RULES["poly.8"], length, width + RULES["poly.8"]),
    }
    if (kind, flavour) in CHANNELS:
        rects["channel"] = rect(CHANNELS[kind, flavour], 0, 0, length, width)
    return [[0, 0], [length, width]], rects


# source/drain column with its contact stack up to met1
def draw_sd(params):
    kind, width = params["kind"], params["w"]
    diff, contact = _diff_names(kind, params.get("flavour", "hv"))
    middle = SD_WIDTH // 2
    half_contact = RULES["licon.1"] // 2
    half_metal = METAL1_SD_WIDTH // 2
    c0, c1 = middle - half_contact, middle + half_contact
    y0, y1 = CONTACT_END, width - CONTACT_END
    rects = {
        "diff": rect(diff, 0, 0, SD_WIDTH, width),
        "contact": rect(contact, c0, y0, c1, y1),
        "li": rect("li1", c0, y0 - RULES["li.5"], c1, y1 + RULES["li.5"]),
        "mcon": rect("mcon", c0, y0, c1, y1),
        "met1": rect("met1", middle - half_metal, 0, middle + half_metal, width),
    }
    return [[0, 0], [SD_WIDTH, width]], rects


# gate bar above a row edge: poly, poly contact, li, mcon and met1
def draw_gate_bar(params):
    x0, x1 = params["x0"], params["x1"]               # outer edges of the first and last gate
    metal_x0, metal_x1 = params["metal_x0"], params["metal_x1"]
    inset = RULES["licon.8a"]
    contact_x0, contact_x1 = x0 + inset, x1 - inset
    rects = {
        "poly": rect("poly", x0, BAR_POLY[0], x1, BAR_POLY[1]),
        "contact": rect("poly_contact", contact_x0, BAR_CONTACT[0], contact_x1, BAR_CONTACT[1]),
        "li": rect("li1", contact_x0 - RULES["li.5"], BAR_CONTACT[0],
                    contact_x1 + RULES["li.5"], BAR_CONTACT[1]),
        "mcon": rect("mcon", contact_x0, BAR_CONTACT[0], contact_x1, BAR_CONTACT[1]),
        "met1": rect("met1", metal_x0, BAR_METAL1[0], metal_x1, BAR_METAL1[1]),
    }
    return [[x0, 0], [x1, BAR_POLY[1]]], rects


# straight tap segment from 0 to length, along x or along y
def draw_tap_segment(params):
    kind, length = params["kind"], params["length"]
    vertical = params.get("vertical", False)
    start_inset, end_inset = params.get("contact_inset", (TAP_CONTACT_INSET, TAP_CONTACT_INSET))
    tap, contact = TAPS[kind, params.get("flavour", "hv")]
    middle = TAP_WIDTH // 2
    half_contact = RULES["licon.1"] // 2
    half_metal = TAP_METAL1_WIDTH // 2
    c0, c1 = middle - half_contact, middle + half_contact

    # a segment that abuts others at its ends reaches into their li1 and met1
    li_reach = c1 if params.get("joined") else 0
    metal_reach = middle + half_metal if params.get("joined") else 0
    shapes = {
        "tap": (tap, 0, 0, length, TAP_WIDTH),
        "contact": (contact, start_inset, c0, length - end_inset, c1),
        "li": ("li1", -li_reach, c0, length + li_reach, c1),
        "mcon": ("mcon", start_inset, c0, length - end_inset, c1),
        "met1": ("met1", -metal_reach, middle - half_metal, length + metal_reach, middle + half_metal),
    }
    if vertical:
        shapes = {key: (name, y0, x0, y1, x1) for key, (name, x0, y0, x1, y1) in shapes.items()}
    rects = {key: rect(*shape) for key, shape in shapes.items()}
    box = [[0, 0], [TAP_WIDTH, length]] if vertical else [[0, 0], [length, TAP_WIDTH]]
    return box, rects


# square pnp emitter: p+ diff with a licon array, li1 and met1 over it
def draw_emitter(params):
    size = params["size"]
    contact = contact_span(size - 2 * RULES["licon.5c"], RULES["licon.1"], RULES["licon.2"])
    mcon = contact_span(size - 2 * RULES["m1.5"], RULES["ct.1"], RULES["ct.2"])
    contact_inset = (size - contact) // 10 * 5
    mcon_inset = (size - mcon) // 10 * 5
    rects = {
        "diff": rect("pdiff", 0, 0, size, size),
        "contact": rect("pdiff_contact", contact_inset, contact_inset, size - contact_inset, size - contact_inset),
        "li": rect("li1", 0, 0, size, size),
        "mcon": rect("mcon", mcon_inset, mcon_inset, size - mcon_inset, size - mcon_inset),
        "met1": rect("met1", 0, 0, size, size),
    }
    return [[0, 0], [size, size]], rects


def contact_span(room, cut, space):
    """Side of the largest square array of cuts that fits in room."""
    count = (room + space) // (cut + space)
    return count * (cut + space) - space


# straight resistor segment, bottom head at y = 0, then the body, then the top head
def draw_xres_segment(params):
    width, body = params["w"], params["body"]
    top = 2 * XRES_HEAD + body
    (mcon_x, mcon_y), (metal_x, metal_y) = XRES_MCON_INSET, XRES_METAL1_INSET
    rects = {"body": rect("xres", 0, XRES_HEAD, width, XRES_HEAD + body)}
    for end, y0 in (("bottom", 0), ("top", XRES_HEAD + body)):
        y1 = y0 + XRES_HEAD
        rects[f"{end}_contact"] = rect("xres_contact", 0, y0, width, y1)
        rects[f"{end}_li"] = rect("li1", 0, y0, width, y1)
        rects[f"{end}_mcon"] = rect("mcon", mcon_x, y0 + mcon_y, width - mcon_x, y1 - mcon_y)
        rects[f"{end}_met1"] = rect("met1", metal_x, y0 + metal_y, width - metal_x, y1 - metal_y)
    return [[0, 0], [width, top]], rects


# via area on one layer pair; Magic fills it with cuts
def draw_via(params):
    name, width, height = params["via"], params["width"], params["height"]
    return [[0, 0], [width, height]], {"via": rect(name, 0, 0, width, height)}


TEMPLATES = {
    name: _make_template(name, draw)
    for name, draw in {
        "mos5_gate": draw_gate,
        "mos5_sd": draw_sd,
        "mos5_gate_bar": draw_gate_bar,
        "tap5_segment": draw_tap_segment,
        "via_array": draw_via,
        "pnp_emitter": draw_emitter,
        "xres_segment": draw_xres_segment,
    }.items()
}
