"""current_mirror: nfet_01v8 units in one common-centroid row with end dummies, in a p-tap ring."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin

from medwell.primitives.params import (
    BIN_LENGTH_1V8, BIN_WIDTH_1V8, ParameterError, check_count, check_in_bin, to_nm, um_text,
)
from medwell.primitives.rings import body_pin, ring_elements
from medwell.primitives.switch import (
    BAR_LEAST, GATE_STRAP_SPACE, GATE_STRAP_WIDTH, LATCHUP_REACH, RING_MARGIN, STRAP_END, STRAP_LEAST, STRAP_SPACE,
    VIA1_INSET, _split,
)
from medwell.tech.layers import layer
from medwell.tech.rules import RULES
from medwell.tech.templates import BAR_METAL1, BAR_POLY, METAL1_SD_WIDTH, ROW_GAP, SD_WIDTH, TEMPLATES, rect

DEVICE = "nfet_01v8"
FLAVOUR = "svt"

# three met2 bands (S, OUT, IN) across the row; Magic cuts no via1 in an area under
# via.1a + 2 * via.4a (260 nm), and each via area sits VIA1_INSET inside its band
BAND_LEAST = STRAP_LEAST
BANDS = ("S", "OUT", "IN")
LEAST_WIDTH = 2 * STRAP_END + len(BANDS) * BAND_LEAST + (len(BANDS) - 1) * STRAP_SPACE

PORTS = ["IN", "OUT", "S", "B"]


@dataclass(frozen=True)
class Params:
    inputs: int
    outputs: int
    nf: int
    width: int          # nm, per finger
    length: int         # nm


def check_params(inputs, outputs, nf, wf, l, device=DEVICE):
    """Parameters in nm, or ParameterError naming the parameter and its limit."""
    if device != DEVICE:
        raise ParameterError(f"device={device!r} is not {DEVICE}, the only device the mirror draws")
    inputs = check_count("inputs", inputs)
    outputs = check_count("outputs", outputs)
    if inputs % 2 and outputs % 2:
        raise ParameterError(f"inputs={inputs} and outputs={outputs} are both odd, so the row cannot be "
                             "common centroid: a device with an odd unit count needs the centre slot")
    nf = check_count("nf", nf)
    width = check_in_bin("wf", wf, to_nm("wf", wf), BIN_WIDTH_1V8, device)
    length = check_in_bin("l", l, to_nm("l", l), BIN_LENGTH_1V8, device)
    if width < LEAST_WIDTH:
        raise ParameterError(f"wf={wf} um is below {LEAST_WIDTH / 1000:g} um, "
                             "the least that holds the three met2 bands S, OUT and IN")
    widest = 2 * (LATCHUP_REACH - BAR_POLY[1] - RING_MARGIN) - 10
    if width > widest:
        raise ParameterError(f"wf={wf} um is above the maximum of {widest / 1000:g} um "
                             "that keeps the diffusion within 15 um of the ring (LU.2)")
    return Params(inputs, outputs, nf, width, length)


def cell_name(params):
    return (f"current_mirror_n_{params.inputs}to{params.outputs}_nf{params.nf}"
            f"_w{um_text(params.width)}_l{um_text(params.length)}")


def arrangement(inputs, outputs):
    """Unit order along the row, IN or OUT, symmetric about its centre.

    Each half takes half of either device, the inputs spread evenly among the outputs by
    rounding; the device with an odd count takes the centre slot.
    """
    half_in, half_out = inputs // 2, outputs // 2
    total = half_in + half_out
    left = []
    for slot in range(total):
        before = (2 * slot * half_in + total) // (2 * total)
        after = (2 * (slot + 1) * half_in + total) // (2 * total)
        left.append("IN" if after > before else "OUT")
    centre = ["IN"] if inputs % 2 else ["OUT"] if outputs % 2 else []
    return left + centre + left[::-1]


COLUMN, GATE, BREAK = "column", "gate", "break"


def _unit(device, nf, start):
    """Columns and gates of one unit from its first column's net: S, or the unit's own drain."""
    tokens = [(COLUMN, start)]
    for _ in range(nf):
        tokens += [(GATE, device), (COLUMN, device if tokens[-1][1] == "S" else "S")]
    return tokens


def _start(device, end):
    return end if end in ("S", device) else "S"


def row_tokens(params):
    """The row, left to right, as (COLUMN, net), (GATE, device or DUMMY) and (BREAK, None).

    The left half is laid from its dummy inwards, each unit turned to share its first column with
    the one before where the nets allow and set after a diffusion break where they do not, and
    the right half is its mirror image. A break beside the centre unit is matched on its other
    side, so that the gates stay symmetric.
    """
    order = arrangement(params.inputs, params.outputs)
    half = len(order) // 2
    left = [(COLUMN, "S"), (GATE, "DUMMY"), (COLUMN, "S")]
    for device in order[:half]:
        unit = _unit(device, params.nf, _start(device, left[-1][1]))
        left += unit[1:] if unit[0] == left[-1] else [(BREAK, None)] + unit
    right = left[::-1]

    if len(order) % 2 == 0:
        return left + right[1:]
    centre = _unit(order[half], params.nf, _start(order[half], left[-1][1]))
    if centre[0] == left[-1] and centre[-1] == right[0]:
        return left + centre[1:-1] + right
    return left + [(BREAK, None)] + centre + [(BREAK, None)] + right


def column_nets(params):
    """Net of every source/drain column, left to right."""
    return [net for kind, net in row_tokens(params) if kind == COLUMN]


@dataclass
class Row:
    objects: list
    vias: list
    pins: list
    box: list


def draw_row(params):
    """Columns and gates of the row, the met2 bands, the gate bar on top and the dummies' bars below."""
    width, length = params.width, params.length
    metal_inset = (SD_WIDTH - METAL1_SD_WIDTH) // 2
    objects, vias, pins = [], [], []

    # fingers, and a diffusion gap at each break
    columns, gates = [], []
    x = 0
    for kind, net in row_tokens(params):
        if kind == COLUMN:
            columns.append((x, net))
            x += SD_WIDTH
        elif kind == GATE:
            gates.append(x)
            x += length
        else:
            x += RULES["difftap.3"]
    for index, (column_x, _) in enumerate(columns):
        instance = TEMPLATES["mos5_sd"].generate(
            name=f"sd_{index}", params=dict(kind="n", w=width, flavour=FLAVOUR))
        instance.xy = np.array([column_x, 0])
        objects.append(instance)
    for index, gate_x in enumerate(gates):
        instance = TEMPLATES["mos5_gate"].generate(
            name=f"gate_{index}", params=dict(kind="n", w=width, l=length, flavour=FLAVOUR))
        instance.xy = np.array([gate_x, 0])
        objects.append(instance)

    # gate strap right of the row
    row_right = columns[-1][0] + metal_inset + METAL1_SD_WIDTH
    strap = (row_right + GATE_STRAP_SPACE, row_right + GATE_STRAP_SPACE + GATE_STRAP_WIDTH)

    # active gates share the bar above the row
    first_gate, last_gate = gates[1], gates[-2] + length
    instance = TEMPLATES["mos5_gate_bar"].generate(
        name="bar_gate", params=dict(x0=first_gate, x1=last_gate, metal_x0=first_gate, metal_x1=strap[1]))
    instance.xy = np.array([0, width])
    objects.append(instance)

    # each dummy gate has its own bar below the row, tied to its outer source column
    for side, gate, outer in (("left", gates[0], columns[0][0]), ("right", gates[-1], columns[-1][0])):
        x0, x1 = gate, gate + length
        if length < BAR_LEAST:
            x0, x1 = (x1 - BAR_LEAST, x1) if side == "left" else (x0, x0 + BAR_LEAST)
        column_x0 = outer + metal_inset
        column_x1 = column_x0 + METAL1_SD_WIDTH
        metal = (column_x0, x1) if side == "left" else (x0, column_x1)
        instance = TEMPLATES["mos5_gate_bar"].generate(
            name=f"bar_dummy_{side}", params=dict(x0=x0, x1=x1, metal_x0=metal[0], metal_x1=metal[1]))
        instance.xy = np.array([0, -ROW_GAP])
        objects.append(instance)
        objects.append(rect("met1", column_x0, -ROW_GAP + BAR_METAL1[0], column_x1, 0))

    # met2 bands across the row, bottom up S, OUT, IN; IN reaches the gate strap
    bands = dict(zip(BANDS, _split(STRAP_END, width - STRAP_END, len(BANDS), STRAP_SPACE)))
    for net, (b0, b1) in bands.items():
        x1 = strap[1] if net == "IN" else row_right
        objects.append(rect("met2", metal_inset, b0, x1, b1))
        for column_x, column_net in columns:
            if column_net == net:
                x = column_x + metal_inset
                vias.append(rect("via", x, b0 + VIA1_INSET, x + METAL1_SD_WIDTH, b1 - VIA1_INSET))
        if net != "IN":
            pins.append(Pin(xy=np.array([[metal_inset, b0], [row_right, b1]]),
                            layer=layer("met2", "pin"), netname=net))
    b0, b1 = bands["IN"]
    gate_top = width + BAR_METAL1[1]
    objects.append(rect("met1", strap[0], b0, strap[1], gate_top))
    vias.append(rect("via", strap[0], b0 + VIA1_INSET, strap[1], b1 - VIA1_INSET))
    pins.append(Pin(xy=np.array([[strap[0], b0], [strap[1], gate_top]]), layer=layer("met1", "pin"), netname="IN"))

    box = [[0, -ROW_GAP + BAR_POLY[0]], [strap[1], width + BAR_POLY[1]]]
    return Row(objects, vias, pins, box)


def build_mirror(inputs=1, outputs=4, nf=2, wf=2, l=16, device=DEVICE):
    """One mirror. Returns (cellname, objects, ports); nothing is written here."""
    params = check_params(inputs, outputs, nf, wf, l, device)
    row = draw_row(params)
    (x0, y0), (x1, y1) = row.box
    ring, _, pin_rect = ring_elements("ptap_ring", [[x0 - RING_MARGIN, y0 - RING_MARGIN],
                                                    [x1 + RING_MARGIN, y1 + RING_MARGIN]], "ring", FLAVOUR)
    return cell_name(params), row.objects + ring + row.vias + row.pins + [body_pin(pin_rect)], list(PORTS)
