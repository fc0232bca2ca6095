"""matched_pair: two 1.8 V devices in common centroid with end dummies, inside their ring."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin

from medwell.primitives.params import (
    BIN_LENGTH_1V8, BIN_WIDTH_1V8, ParameterError, check_count, check_in_bin, to_nm, um_text,
)
from medwell.primitives.rings import body_pin, ring_elements
from medwell.primitives.switch import (
    BAR_LEAST, LATCHUP_REACH, RING_MARGIN, STRAP_END, STRAP_LEAST, STRAP_SPACE, VIA1_INSET,
)
from medwell.tech.grids import placement_grid
from medwell.tech.layers import layer
from medwell.tech.templates import BAR_METAL1, BAR_POLY, METAL1_SD_WIDTH, ROW_GAP, SD_WIDTH, TEMPLATES, rect

PAIR_DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p"}
RING_KIND = {"n": "ptap_ring", "p": "nwell_ring"}
PORTS = ["D1", "D2", "G1", "G2", "S", "B"]

# one unit is two fingers around their own drain, so both ends of every unit are source
UNIT = 2
GROUP = ("A", "B", "B", "A")
FINGERS_PER_GROUP = UNIT * len(GROUP) // 2
MOST_FINGERS = 16                     # four ABBA groups in the one row we draw

# met2 bands across the row, bottom up; each needs a via1 and its spacing
BANDS = ("D1", "S", "D2")
BAND_LEAST = STRAP_LEAST
LEAST_WIDTH = 2 * STRAP_END + len(BANDS) * BAND_LEAST + (len(BANDS) - 1) * STRAP_SPACE

# p-channel diff inside the pair's n-well, with room to spare over difftap.8
NWELL_ENCLOSURE = 330


@dataclass(frozen=True)
class Params:
    device: str
    kind: str
    nf: int
    width: int
    length: int


def check_params(device, nf, wf, l):
    """Parameters in nm, or ParameterError naming the parameter and its limit."""
    if device not in PAIR_DEVICES:
        raise ParameterError(f"device={device!r} is not one we pair ({', '.join(sorted(PAIR_DEVICES))})")
    nf = check_count("nf", nf)
    if nf % FINGERS_PER_GROUP:
        raise ParameterError(
            f"nf={nf} cannot be common-centroid: each device needs whole ABBA groups of two-finger "
            f"units with source at both ends, so nf must be a multiple of {FINGERS_PER_GROUP}")
    if nf > MOST_FINGERS:
        raise ParameterError(f"nf={nf} is above the maximum of {MOST_FINGERS} fingers a device in one row")
    width = check_in_bin("wf", wf, to_nm("wf", wf), BIN_WIDTH_1V8, device)
    length = check_in_bin("l", l, to_nm("l", l), BIN_LENGTH_1V8, device)
    if width < LEAST_WIDTH:
        raise ParameterError(f"wf={wf} um is below {LEAST_WIDTH / 1000:g} um, the least that holds "
                             "the three met2 bands D1, S and D2")
    widest = 2 * (LATCHUP_REACH - BAR_POLY[1] - RING_MARGIN) - 10
    if width > widest:
        raise ParameterError(f"wf={wf} um is above the maximum of {widest / 1000:g} um "
                             "that keeps the diffusion within 15 um of the ring (LU.2)")
    return Params(device, PAIR_DEVICES[device], nf, width, length)


def cell_name(params):
    return f"matched_pair_{params.kind}_nf{params.nf}_w{um_text(params.width)}_l{um_text(params.length)}"


def finger_order(nf):
    """Device of every finger from left to right: X for a dummy, A for D1/G1, B for D2/G2."""
    units = [device for _ in range(nf // FINGERS_PER_GROUP) for device in GROUP]
    return ["X"] + [device for device in units for _ in range(UNIT)] + ["X"]


def column_nets(nf):
    """Net of every diffusion column: source at the ends of each unit, its drain in the middle."""
    drains = {"A": "D1", "B": "D2"}
    fingers = finger_order(nf)
    nets = ["S"]
    for index, device in enumerate(fingers):
        inside = device != "X" and (index - 1) % UNIT == 0
        nets.append(drains[device] if inside else "S")
    return nets


def _bands(width):
    size = (width - 2 * STRAP_END - (len(BANDS) - 1) * STRAP_SPACE) // len(BANDS)
    size -= size % 5
    return {net: (STRAP_END + index * (size + STRAP_SPACE), STRAP_END + index * (size + STRAP_SPACE) + size)
            for index, net in enumerate(BANDS)}


def build_pair(device, nf, wf, l):
    """One matched pair. Returns (cellname, objects, ports); nothing is written here."""
    params = check_params(device, nf, wf, l)
    kind, width, length = params.kind, params.width, params.length
    pitch = SD_WIDTH + length
    grid = placement_grid(width, length)
    fingers = finger_order(params.nf)
    nets = column_nets(params.nf)
    objects, vias, pins = [], [], []

    # diffusion columns and gates in one row
    for column, net in enumerate(nets):
        instance = TEMPLATES["mos5_sd"].generate(
            name=f"sd_{column}", params=dict(kind=kind, w=width, flavour="svt"))
        instance.xy = grid[2 * column, 0]
        objects.append(instance)
    for index in range(len(fingers)):
        instance = TEMPLATES["mos5_gate"].generate(
            name=f"gate_{index}", params=dict(kind=kind, w=width, l=length, flavour="svt"))
        instance.xy = grid[2 * index + 1, 0]
        objects.append(instance)

    def gate_x(index):
        return index * pitch + SD_WIDTH

    # G1 units contacted below the row, G2 units above, each strapped on met1 along the row
    units = {"A": [], "B": []}
    for index in range(1, len(fingers) - 1, UNIT):
        units[fingers[index]].append((gate_x(index), gate_x(index + UNIT - 1) + length))
    straps = {}
    for device_name, net, y in (("A", "G1", -ROW_GAP), ("B", "G2", width)):
        metal_x0, metal_x1 = units[device_name][0][0], units[device_name][-1][1]
        for number, (x0, x1) in enumerate(units[device_name]):
            instance = TEMPLATES["mos5_gate_bar"].generate(
                name=f"bar_{net}_{number}", params=dict(x0=x0, x1=x1, metal_x0=metal_x0, metal_x1=metal_x1))
            instance.xy = np.array([0, y])
            objects.append(instance)
        straps[net] = [[metal_x0, y + BAR_METAL1[0]], [metal_x1, y + BAR_METAL1[1]]]
        pins.append(Pin(xy=np.array(straps[net]), layer=layer("met1", "pin"), netname=net))

    # dummies: gate contacted above the row and tied on met1 to the outer source column.
    # Each bar grows outward only, so a short gate keeps poly.2 to the next finger's end.
    metal_inset = (SD_WIDTH - METAL1_SD_WIDTH) // 2
    last = len(fingers) - 1
    for index, outer in ((0, 0), (last, len(nets) - 1)):
        x0, x1 = gate_x(index), gate_x(index) + length
        if x1 - x0 < BAR_LEAST:
            x0, x1 = (x1 - BAR_LEAST, x1) if index == 0 else (x0, x0 + BAR_LEAST)
        column_x0 = outer * pitch + metal_inset
        column_x1 = column_x0 + METAL1_SD_WIDTH
        metal_x0, metal_x1 = (column_x0, x1) if index == 0 else (x0, column_x1)
        instance = TEMPLATES["mos5_gate_bar"].generate(
            name=f"bar_dummy_{index}", params=dict(x0=x0, x1=x1, metal_x0=metal_x0, metal_x1=metal_x1))
        instance.xy = np.array([0, width])
        objects.append(instance)
        objects.append(rect("met1", column_x0, 0, column_x1, width + BAR_METAL1[1]))

    # met2 bands D1, S and D2 across the row, each dropped onto its own columns
    bands = _bands(width)
    row_x0, row_x1 = metal_inset, (len(nets) - 1) * pitch + metal_inset + METAL1_SD_WIDTH
    for net, (b0, b1) in bands.items():
        objects.append(rect("met2", row_x0, b0, row_x1, b1))
        pins.append(Pin(xy=np.array([[row_x0, b0], [row_x1, b1]]), layer=layer("met2", "pin"), netname=net))
        for column, column_net in enumerate(nets):
            if column_net == net:
                x = column * pitch + metal_inset
                vias.append(rect("via", x, b0 + VIA1_INSET, x + METAL1_SD_WIDTH, b1 - VIA1_INSET))

    # ring, and for p-channel the pair's n-well
    box = [[0, -ROW_GAP + BAR_POLY[0]], [(len(nets) - 1) * pitch + SD_WIDTH, width + BAR_POLY[1]]]
    (x0, y0), (x1, y1) = box
    inner = [[x0 - RING_MARGIN, y0 - RING_MARGIN], [x1 + RING_MARGIN, y1 + RING_MARGIN]]
    ring, _, pin_rect = ring_elements(RING_KIND[kind], inner, flavour="lv")
    objects += ring
    if kind == "p":
        margin = RING_MARGIN + NWELL_ENCLOSURE
        objects.append(rect("nwell", x0 - margin, y0 - margin, x1 + margin, y1 + margin))
    pins.append(body_pin(pin_rect))

    return cell_name(params), objects + vias + pins, list(PORTS)


def pair_n(nf, wf, l):
    return build_pair("nfet_01v8", nf, wf, l)


def pair_p(nf, wf, l):
    return build_pair("pfet_01v8", nf, wf, l)
