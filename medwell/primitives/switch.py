"""switch_n5 and switch_p5: multi-finger 5 V switches inside their body-tie ring."""

import math
from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin

from medwell.primitives.params import (
    MIN_LENGTH, MIN_WIDTH, ParameterError, check_at_least, check_count, check_device, to_nm, um_text,
)
from medwell.primitives.rings import body_pin, ring_elements
from medwell.tech.grids import placement_grid
from medwell.tech.layers import layer
from medwell.tech.rules import RULES
from medwell.tech.templates import (
    BAR_METAL1, BAR_POLY, METAL1_SD_WIDTH, ROW_GAP, SD_WIDTH, TEMPLATES, rect,
)

CELL_PREFIX = {"n": "switch_n5", "p": "switch_p5"}
RING_KIND = {"n": "ptap_ring", "p": "nwell_ring"}

# gate straps left and right of the rows, nm
GATE_STRAP_WIDTH = 400
GATE_STRAP_SPACE = 300

# met2 straps across a row
STRAP_PITCH = 1200
STRAP_SPACE = 300
STRAP_END = 60                       # straps stay inside the diff rows
VIA1_INSET = 30                      # met2 reaches 85 nm past the cut, via.5a

# met3 comb
COMB_WIDTH = 1200
COMB_SPACE = 400
COMB_LEAST = 600
VIA2_INSET_X = RULES["m3.4"]
VIA2_INSET_Y = RULES["via2.4"] + 5
BUS_SPACE = 400

# Magic cuts a via only where its area holds the cut and the enclosure, so a narrower met2 strap
# is left without via1 (to the columns) or via2 (to the comb) and opens the device
STRAP_LEAST = RULES["via.1a"] + 2 * RULES["via.4a"] + 2 * VIA1_INSET
COMBED_STRAP_LEAST = max(STRAP_LEAST, RULES["via2.1a"] + 2 * RULES["via2.4"] + 2 * VIA2_INSET_Y)
STRAPPED_WIDTH = 2 * STRAP_END + 2 * COMBED_STRAP_LEAST + STRAP_SPACE

# a single short gate widens its bar for the poly contact, licon.1 + 2 * licon.8a
BAR_LEAST = RULES["licon.1"] + 2 * RULES["licon.8a"]

# ring clearance around the drawn core
RING_MARGIN = 700

# p-channel diff inside the tile's n-well, hvdifftap.17
NWELL_ENCLOSURE = RULES["hvdifftap.17"]

# every diffusion point within 15 um of its ring's tap, LU.2 and LU.3
LATCHUP_REACH = 15_000


def cell_name(kind, nf, width_nm, length_nm):
    return f"{CELL_PREFIX[kind]}_nf{nf}_w{um_text(width_nm)}_l{um_text(length_nm)}"


def check_params(device, nf, wf, l):
    """Parameters in nm, or ParameterError naming the parameter and its limit."""
    kind = check_device(device)
    nf = check_count("nf", nf)
    width = check_at_least("wf", to_nm("wf", wf), MIN_WIDTH, "difftap.2")
    length = check_at_least("l", to_nm("l", l), MIN_LENGTH, "hvpoly.13")
    widest = 2 * (LATCHUP_REACH - BAR_POLY[1] - RING_MARGIN) - 10
    if width > widest:
        raise ParameterError(f"wf={wf} um is above the maximum of {widest / 1000:g} um "
                             "that keeps the diffusion within 15 um of the ring (LU.2)")
    if nf > 1 and width < STRAPPED_WIDTH:
        raise ParameterError(f"wf={wf} um is below {STRAPPED_WIDTH / 1000:g} um, "
                             "the least that holds two met2 straps with their via1 and via2 cuts when nf > 1")
    return kind, nf, width, length


def reach(rows, width):
    """Farthest diffusion point from the ring, nm."""
    return (rows * width + (rows - 1) * ROW_GAP) / 2 + BAR_POLY[1] + RING_MARGIN


def row_count(nf, width, pitch):
    """Fold the fingers into rows so the tile comes out roughly square, within LU.2 of the ring."""
    best = max(1, round(math.sqrt(nf * pitch / (width + ROW_GAP))))
    for rows in range(min(best, nf), 0, -1):
        if nf % rows == 0 and reach(rows, width) < LATCHUP_REACH:
            return rows
    return 1


def _split(start, stop, count, space):
    """count equal bands from start to stop with space between them, on the 5 nm grid."""
    size = (stop - start - (count - 1) * space) // count
    size -= size % 5
    return [(start + i * (size + space), start + i * (size + space) + size) for i in range(count)]


@dataclass
class Core:
    """The drawn fingers, gate straps, met2 straps and met3 comb of one multi-finger device."""
    objects: list
    vias: list
    pins: list
    box: list            # drawn extent [[x0, y0], [x1, y1]], nm
    rows: int
    per_row: int
    pitch: int
    row_step: int
    width: int
    top: int
    strap_right: tuple
    bands: list          # met2 strap bands of one row, bottom up
    straps: list         # (net, y0, y1) of every met2 strap
    columns: list        # met3 comb stripes (x0, x1)


def draw_core(kind, nf, width, length, flavour="hv"):
    """Fingers folded into rows, gates strapped on met1, sources and drains on met2 and met3."""
    pitch = SD_WIDTH + length
    rows = row_count(nf, width, pitch)
    per_row = nf // rows
    grid = placement_grid(width, length)
    row_step = width + ROW_GAP
    row_width = per_row * pitch + SD_WIDTH
    top = (rows - 1) * row_step + width
    objects = []

    # fingers: even columns are source/drain, odd columns are gates
    for row in range(rows):
        for column in range(2 * per_row + 1):
            if column % 2 == 0:
                instance = TEMPLATES["mos5_sd"].generate(
                    name=f"sd_{row}_{column // 2}", params=dict(kind=kind, w=width, flavour=flavour))
            else:
                instance = TEMPLATES["mos5_gate"].generate(
                    name=f"gate_{row}_{column // 2}",
                    params=dict(kind=kind, w=width, l=length, flavour=flavour))
            instance.xy = grid[column, row]
            objects.append(instance)

    # gate bars below, between and above the rows
    metal_left = (SD_WIDTH - METAL1_SD_WIDTH) // 2 - GATE_STRAP_SPACE
    metal_right = per_row * pitch + (SD_WIDTH + METAL1_SD_WIDTH) // 2 + GATE_STRAP_SPACE
    strap_left = (metal_left - GATE_STRAP_WIDTH, metal_left)
    strap_right = (metal_right, metal_right + GATE_STRAP_WIDTH)
    bar_x0, bar_x1 = SD_WIDTH, per_row * pitch
    if bar_x1 - bar_x0 < BAR_LEAST:
        middle = (bar_x0 + bar_x1) // 2
        bar_x0, bar_x1 = middle - BAR_LEAST // 2, middle + BAR_LEAST // 2
    for bar in range(rows + 1):
        instance = TEMPLATES["mos5_gate_bar"].generate(
            name=f"bar_{bar}",
            params=dict(x0=bar_x0, x1=bar_x1, metal_x0=strap_left[0], metal_x1=strap_right[1]))
        instance.xy = np.array([0, bar * row_step - ROW_GAP])
        objects.append(instance)

    # gate straps join the bars at both ends
    gate_bottom = -ROW_GAP + BAR_METAL1[0]
    gate_top = top + BAR_METAL1[1]
    objects.append(rect("met1", strap_left[0], gate_bottom, strap_left[1], gate_top))
    objects.append(rect("met1", strap_right[0], gate_bottom, strap_right[1], gate_top))
    pins = [Pin(xy=np.array([[strap_left[0], gate_bottom], [strap_left[1], gate_top]]),
                layer=layer("met1", "pin"), netname="G")]
    box = [[strap_left[0], -ROW_GAP + BAR_POLY[0]], [strap_right[1], top + BAR_POLY[1]]]

    vias = []
    bands, straps, columns = [], [], []
    if nf == 1:
        # one finger: source and drain pins on the column met1
        for column, net in ((0, "S"), (1, "D")):
            x = column * pitch + (SD_WIDTH - METAL1_SD_WIDTH) // 2
            pins.append(Pin(xy=np.array([[x, 0], [x + METAL1_SD_WIDTH, width]]),
                            layer=layer("met1", "pin"), netname=net))
    else:
        # met2 straps across each row, alternately source and drain
        count = max(2, (width - 2 * STRAP_END + STRAP_SPACE) // STRAP_PITCH)
        bands = _split(STRAP_END, width - STRAP_END, count, STRAP_SPACE)
        for row in range(rows):
            base = row * row_step
            for index, (b0, b1) in enumerate(bands):
                net = "S" if index % 2 == 0 else "D"
                straps.append((net, base + b0, base + b1))
                objects.append(rect("met2", (SD_WIDTH - METAL1_SD_WIDTH) // 2, base + b0,
                                     per_row * pitch + (SD_WIDTH + METAL1_SD_WIDTH) // 2, base + b1))
                for column in range(per_row + 1):
                    if ("S" if column % 2 == 0 else "D") != net:
                        continue
                    x = column * pitch + (SD_WIDTH - METAL1_SD_WIDTH) // 2
                    vias.append(rect("via", x, base + b0 + VIA1_INSET, x + METAL1_SD_WIDTH, base + b1 - VIA1_INSET))

        # met3 comb over the rows, alternately drain and source
        stripes = max(2, (row_width + COMB_SPACE) // (COMB_WIDTH + COMB_SPACE))
        columns = _split(0, row_width, stripes, COMB_SPACE)
        if columns[0][1] - columns[0][0] < COMB_LEAST:
            raise ParameterError(f"nf={nf} with wf={width / 1000:g} um leaves the met3 comb under {COMB_LEAST} nm")

    return Core(objects, vias, pins, box, rows, per_row, pitch, row_step, width, top, strap_right,
                bands, straps, columns)


def draw_buses(core, bottom, top):
    """met3 comb stripes and the drain bus up to top, the source bus down to bottom.

    The buses reach over the outermost straps of their own net and out to the tile's outer
    edge, so that each carries 7 mA peak at about 1.5 mA/um from its centre.
    """
    objects, vias, pins = [], [], []
    source_top = max(s1 for strap_net, _, s1 in core.straps if strap_net == "S")
    drain_bottom = min(s0 for strap_net, s0, _ in core.straps if strap_net == "D")
    drain_bus = (source_top + BUS_SPACE, top)
    source_bus = (bottom, drain_bottom - BUS_SPACE)
    for index, (c0, c1) in enumerate(core.columns):
        net = "D" if index % 2 == 0 else "S"
        y0, y1 = (drain_bottom, drain_bus[1]) if net == "D" else (source_bus[0], source_top)
        objects.append(rect("met3", c0, y0, c1, y1))
        for strap_net, s0, s1 in core.straps:
            if strap_net == net:
                vias.append(rect("via2", c0 + VIA2_INSET_X, s0 + VIA2_INSET_Y,
                                  c1 - VIA2_INSET_X, s1 - VIA2_INSET_Y))
    for net, (b0, b1) in (("D", drain_bus), ("S", source_bus)):
        objects.append(rect("met3", core.columns[0][0], b0, core.columns[-1][1], b1))
        pins.append(Pin(xy=np.array([[core.columns[0][0], b0], [core.columns[-1][1], b1]]),
                        layer=layer("met3", "pin"), netname=net))
    return objects, vias, pins


def build_switch(device, nf, wf, l=0.5):
    """One switch tile. Returns (cellname, objects, ports); nothing is written here."""
    kind, nf, width, length = check_params(device, nf, wf, l)
    core = draw_core(kind, nf, width, length)
    objects, vias, pins = core.objects, core.vias, core.pins

    # body-tie ring around the core
    (x0, y0), (x1, y1) = core.box
    inner = [[x0 - RING_MARGIN, y0 - RING_MARGIN], [x1 + RING_MARGIN, y1 + RING_MARGIN]]
    ring, outer, pin_rect = ring_elements(RING_KIND[kind], inner)

    if nf > 1:
        (_, outer_bottom), (_, outer_top) = outer
        bus_objects, bus_vias, bus_pins = draw_buses(core, outer_bottom, outer_top)
        objects, vias, pins = objects + bus_objects, vias + bus_vias, pins + bus_pins

    # ring and, for p-channel, the tile's n-well
    objects = objects + ring
    if kind == "p":
        objects.append(rect("nwell", x0 - RING_MARGIN - NWELL_ENCLOSURE, y0 - RING_MARGIN - NWELL_ENCLOSURE,
                             x1 + RING_MARGIN + NWELL_ENCLOSURE, y1 + RING_MARGIN + NWELL_ENCLOSURE))
    pins.append(body_pin(pin_rect))

    return cell_name(kind, nf, width, length), objects + vias + pins, ["D", "G", "S", "B"]


def switch_n5(nf, wf, l=0.5):
    return build_switch("nfet_g5v0d10v5", nf, wf, l)


def switch_p5(nf, wf, l=0.5):
    return build_switch("pfet_g5v0d10v5", nf, wf, l)
