"""pnp_array: substrate pnp units, 1:8 in a 3 x 3 common centroid, in base and collector rings."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin

from medwell.primitives.params import ParameterError, check_count, to_nm, um_text
from medwell.primitives.rings import ring_elements
from medwell.tech.layers import layer
from medwell.tech.rules import RULES
from medwell.tech.templates import TAP_METAL1_WIDTH, TAP_WIDTH, TEMPLATES, rect

# kit model by emitter side, nm (device details, Bipolar PNP transistor)
MODELS = {
    680: "sky130_fd_pr__pnp_05v5_W0p68L0p68",
    3400: "sky130_fd_pr__pnp_05v5_W3p40L3p40",
}

# a 3 x 3 array with the single unit in the middle
SIDE = 3
RATIO = SIDE * SIDE - 1
PORTS = ["E1", "E8", "B", "C"]

# unit cross-section, nm
EMITTER_TO_BASE = RULES["difftap.3"]
WELL_SPACE = RULES["nwell.2a"]
BASE_ENCLOSURE = RULES["difftap.10"]

# wiring, nm
RING_WIDTH = 400                                     # met2 ring of E8 through the outer emitters
E1_PAD = 680                                         # met2 under E1's via stack
E1_WIDTH = 400                                       # met3 from E1 out to the top edge
VIA1 = RULES["via.1a"] + 2 * RULES["via.4a"]         # one via1 cut
VIA2 = 280                                           # one via2 cut, 200 + 2 * 40
JUMPER_WIDTH = RULES["via.1a"] + 2 * RULES["via.5a"]  # met2 between base rings


@dataclass(frozen=True)
class Params:
    emitter: int        # emitter side, nm
    ratio: int

    @property
    def model(self):
        return MODELS[self.emitter]


def check_params(emitter, ratio):
    """Parameters in nm, or ParameterError naming the parameter and its limit."""
    side = to_nm("emitter", emitter)
    if side not in MODELS:
        sizes = " and ".join(f"{size / 1000:.2f}" for size in sorted(MODELS))
        raise ParameterError(f"emitter={emitter} um has no kit model; sky130_fd_pr__pnp_05v5 "
                             f"comes with {sizes} um square emitters only")
    ratio = check_count("ratio", ratio)
    if ratio != RATIO:
        raise ParameterError(f"ratio={ratio} cannot be a {SIDE} x {SIDE} common centroid around "
                             f"one middle unit, which needs ratio={RATIO}")
    return Params(side, ratio)


def cell_name(params):
    return f"pnp_array_w{um_text(params.emitter)}_1to{params.ratio}"


@dataclass(frozen=True)
class Geometry:
    """Unit dimensions from the middle of its emitter, nm."""
    emitter: int
    base_inner: int          # half side of the base ring's inner edge
    base_outer: int
    well: int
    pitch: int
    ring_track: int          # base ring's met1 centre line

    @property
    def collector(self):
        """Collector strips' centre lines, along x and along y alike."""
        return [(2 * k - SIDE) * self.pitch // 2 for k in range(SIDE + 1)]


def geometry(params):
    half = params.emitter // 2
    base_inner = half + EMITTER_TO_BASE
    base_outer = base_inner + TAP_WIDTH
    well = base_outer + BASE_ENCLOSURE
    pitch = 2 * well + WELL_SPACE
    return Geometry(params.emitter, base_inner, base_outer, well, pitch, base_outer - TAP_WIDTH // 2)


def _square(name, x, y, side):
    return rect(name, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def unit_centres(shape):
    """(row, column, x, y) of every unit, the middle one first."""
    centres = [(row, column, (column - 1) * shape.pitch, (row - 1) * shape.pitch)
               for row in range(SIDE) for column in range(SIDE)]
    return sorted(centres, key=lambda unit: (unit[0], unit[1]) != (1, 1))


def draw_units(shape):
    """Emitters, base rings and wells of the nine units.

    Every unit gets a well of its own, because Magic extracts one device per pnp well and keeps
    only one of the emitters in a shared well.
    """
    objects = []
    for row, column, x, y in unit_centres(shape):
        emitter = TEMPLATES["pnp_emitter"].generate(name=f"emitter_{row}_{column}",
                                                    params=dict(size=shape.emitter))
        emitter.xy = np.array([x - shape.emitter // 2, y - shape.emitter // 2])
        objects.append(emitter)

        inner = [[x - shape.base_inner, y - shape.base_inner], [x + shape.base_inner, y + shape.base_inner]]
        ring, _, _ = ring_elements("nwell_ring", inner, name=f"base_{row}_{column}", flavour="lv", well=False)
        objects += ring
        objects.append(_square("pnp", x, y, 2 * shape.well))
    return objects


def draw_collector(shape):
    """p-tap grid between and around the wells; returns the objects and the bottom strip's met1."""
    lines = shape.collector
    half = TAP_WIDTH // 2
    low, high = lines[0] - half, lines[-1] + half
    segment = TEMPLATES["tap5_segment"]
    objects = []
    for index, line in enumerate(lines):
        strip = segment.generate(name=f"collector_row_{index}",
                                 params=dict(kind="p", flavour="lv", length=high - low))
        strip.xy = np.array([low, line - half])
        objects.append(strip)
        for gap, (start, stop) in enumerate(zip(lines, lines[1:])):
            piece = segment.generate(name=f"collector_column_{index}_{gap}",
                                     params=dict(kind="p", flavour="lv", length=stop - start - TAP_WIDTH,
                                                 vertical=True, joined=True))
            piece.xy = np.array([line - half, start + half])
            objects.append(piece)
    metal = TAP_METAL1_WIDTH // 2
    bottom = [[low, lines[0] - metal], [high, lines[0] + metal]]
    return objects, bottom


def draw_emitter_wiring(shape):
    """E8 on a met2 ring through the outer emitters, E1 up through met2 to met3."""
    pitch, half = shape.pitch, RING_WIDTH // 2
    objects = [
        rect("met2", -pitch - half, -pitch - half, pitch + half, -pitch + half),
        rect("met2", -pitch - half, pitch - half, pitch + half, pitch + half),
        rect("met2", -pitch - half, -pitch + half, -pitch + half, pitch - half),
        rect("met2", pitch - half, -pitch + half, pitch + half, pitch - half),
    ]
    for row, column, x, y in unit_centres(shape):
        objects.append(_square("via", x, y, VIA1))

    top = shape.collector[-1] + TAP_WIDTH // 2
    objects += [
        _square("met2", 0, 0, E1_PAD),
        _square("via2", 0, 0, VIA2),
        rect("met3", -E1_WIDTH // 2, -E1_PAD // 2, E1_WIDTH // 2, top),
    ]
    pins = [
        Pin(xy=np.array([[-E1_WIDTH // 2, -E1_PAD // 2], [E1_WIDTH // 2, top]]),
            layer=layer("met3", "pin"), netname="E1"),
        Pin(xy=np.array([[-pitch - half, -pitch - half], [pitch + half, -pitch + half]]),
            layer=layer("met2", "pin"), netname="E8"),
    ]
    return objects, pins


def draw_base_wiring(shape):
    """met2 jumpers join the base rings across the collector strips, corner to corner.

    The jumpers run along each row at the rings' bottom track and up the left column at the
    rings' left track, so they stay clear of the E8 ring, which runs through the emitters.
    """
    track, pitch = shape.ring_track, shape.pitch
    half = JUMPER_WIDTH // 2
    objects = []
    for row in range(SIDE):
        y = (row - 1) * pitch - track
        for column in range(SIDE - 1):
            x0 = (column - 1) * pitch + track
            x1 = column * pitch - track
            objects += [rect("met2", x0 - half, y - half, x1 + half, y + half),
                        _square("via", x0, y, VIA1), _square("via", x1, y, VIA1)]
    x = -pitch - track
    for row in range(SIDE - 1):
        y0 = (row - 1) * pitch + track
        y1 = row * pitch - track
        objects += [rect("met2", x - half, y0 - half, x + half, y1 + half),
                    _square("via", x, y0, VIA1), _square("via", x, y1, VIA1)]
    return objects


def build_pnp_array(emitter, ratio):
    """One pnp array cell. Returns (cellname, objects, ports); nothing is written here."""
    params = check_params(emitter, ratio)
    shape = geometry(params)
    objects = draw_units(shape)
    collector, collector_pin = draw_collector(shape)
    emitter_wiring, pins = draw_emitter_wiring(shape)
    objects += collector + emitter_wiring + draw_base_wiring(shape)

    # B on the bottom side of the lower left base ring, C on the bottom collector strip
    x, y = -shape.pitch, -shape.pitch
    metal = TAP_METAL1_WIDTH // 2
    pins += [
        Pin(xy=np.array([[x - shape.base_outer, y - shape.ring_track - metal],
                         [x + shape.base_outer, y - shape.ring_track + metal]]),
            layer=layer("met1", "pin"), netname="B"),
        Pin(xy=np.array(collector_pin), layer=layer("met1", "pin"), netname="C"),
    ]
    return cell_name(params), objects + pins, list(PORTS)
