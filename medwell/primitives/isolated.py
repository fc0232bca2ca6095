"""isolated_nfet: nfets sharing one p-well in a deep n-well, with its three rings."""

import re
from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin

from medwell.primitives.params import ParameterError, check_at_least, check_count, to_nm, um_text
from medwell.primitives.rings import ring_elements
from medwell.primitives.switch import (
    LATCHUP_REACH, STRAP_END, STRAP_PITCH, STRAP_SPACE, STRAPPED_WIDTH, VIA1_INSET, draw_buses, draw_core,
)
from medwell.tech.layers import layer
from medwell.tech.rules import RULES
from medwell.tech.templates import (
    BAR_METAL1, BAR_POLY, METAL1_SD_WIDTH, ROW_GAP, SD_WIDTH, TAP_METAL1_WIDTH, TAP_WIDTH, TEMPLATES, rect,
)

# device: (kind in the cell name, minimum width rule, minimum length rule)
ISOLATED_DEVICES = {
    "nfet_g5v0d10v5": ("n5", ("difftap.2", RULES["difftap.2"]), ("hvpoly.13", RULES["hvpoly.13"])),
    "nfet_01v8_lvt": ("lvt", ("difftap.2", RULES["difftap.2"]), ("poly.1a", RULES["poly.1a"])),
}

# nets the tile owns; an extra device may use PW, never the wells or the substrate
WELL_PORTS = ["PW", "DNW", "SUB"]
MAIN_PORTS = ["D", "G", "S"]
NET_NAME = re.compile(r"^[A-Z][A-Z0-9_]*$")


@dataclass(frozen=True)
class Extra:
    """A small device in the tile's p-well: its instance name, nets and size in um."""
    name: str
    d: str
    g: str
    s: str
    wf: float
    l: float


@dataclass(frozen=True)
class Params:
    device: str
    kind: str
    nf: int
    width: int
    length: int
    extras: tuple       # (Extra, width nm, length nm)
    tag: str


def check_params(device, nf, wf, l, extras=(), tag=""):
    """Parameters in nm, or ParameterError naming the parameter and its limit."""
    if device not in ISOLATED_DEVICES:
        raise ParameterError(f"device={device!r} is not one we draw in a deep n-well "
                             f"({', '.join(sorted(ISOLATED_DEVICES))})")
    kind, (width_rule, least_width), (length_rule, least_length) = ISOLATED_DEVICES[device]
    nf = check_count("nf", nf)
    width = check_at_least("wf", to_nm("wf", wf), least_width, width_rule)
    length = check_at_least("l", to_nm("l", l), least_length, length_rule)
    widest = 2 * (LATCHUP_REACH - BAR_POLY[1] - PWELL_MARGIN) - 10
    if width > widest:
        raise ParameterError(f"wf={wf} um is above the maximum of {widest / 1000:g} um "
                             "that keeps the diffusion within 15 um of the p-well tap (LU.2)")
    if nf > 1 and width < STRAPPED_WIDTH:
        raise ParameterError(f"wf={wf} um is below {STRAPPED_WIDTH / 1000:g} um, "
                             "the least that holds two met2 straps with their via1 and via2 cuts when nf > 1")

    checked = []
    names = set()
    for extra in extras:
        if not isinstance(extra, Extra):
            raise ParameterError(f"extra device {extra!r} is not an Extra")
        if not isinstance(extra.name, str) or not NET_NAME.match(extra.name):
            raise ParameterError(f"extra device name {extra.name!r} must be upper case letters, digits and _")
        if re.match(r"^M[0-9]+$", extra.name):
            raise ParameterError(f"extra device name {extra.name} is taken by the main device's fingers")
        if extra.name in names:
            raise ParameterError(f"extra device {extra.name} appears twice")
        names.add(extra.name)
        for terminal in ("d", "g", "s"):
            net = getattr(extra, terminal)
            if not isinstance(net, str) or not NET_NAME.match(net):
                raise ParameterError(f"extra device {extra.name}: net {terminal}={net!r} "
                                     "must be upper case letters, digits and _")
            if net == "G":
                raise ParameterError(f"extra device {extra.name}: {terminal}=G is the main device's gate, "
                                     "which the extra devices' bands do not reach")
            if net in ("DNW", "SUB"):
                raise ParameterError(f"extra device {extra.name}: {terminal}={net} is a well port, "
                                     "not a device net")
        extra_width = check_at_least(f"{extra.name}.wf", to_nm(f"{extra.name}.wf", extra.wf),
                                     least_width, width_rule)
        extra_length = check_at_least(f"{extra.name}.l", to_nm(f"{extra.name}.l", extra.l),
                                      least_length, length_rule)
        checked.append((extra, extra_width, extra_length))
    if checked and nf == 1:
        raise ParameterError("extra devices need nf > 1, whose met2 straps carry D and S to them")
    for extra, extra_width, extra_length in checked:
        if extra_length < EXTRA_LEAST_LENGTH:
            raise ParameterError(f"{extra.name}.l={extra.l} um is below the minimum of "
                                 f"{EXTRA_LEAST_LENGTH / 1000:g} um that leaves room for its gate riser (m1.2)")
        if extra_width > width:
            raise ParameterError(f"{extra.name}.wf={extra.wf} um is above wf={wf} um, "
                                 "the height of the row it sits beside")
    nets = set(MAIN_PORTS[::2]) | {net for extra, _, _ in checked for net in (extra.d, extra.g, extra.s)}
    bands = max(2, (width - 2 * STRAP_END + STRAP_SPACE) // STRAP_PITCH)
    if checked and len(nets) > bands:
        raise ParameterError(f"the extra devices use {len(nets)} nets, and a row of wf={wf} um "
                             f"holds {bands} met2 bands")
    if checked and not (isinstance(tag, str) and re.match(r"^[a-z][a-z0-9]*$", tag)):
        raise ParameterError(f"tag={tag!r}: a tile with extra devices needs a lower-case tag for its cell name")
    if not checked and tag:
        raise ParameterError(f"tag={tag!r} is only for a tile with extra devices")
    return Params(device, kind, nf, width, length, tuple(checked), tag)


def cell_name(params):
    name = f"isolated_{params.kind}_nf{params.nf}_w{um_text(params.width)}_l{um_text(params.length)}"
    return f"{name}_{params.tag}" if params.tag else name


def port_names(params):
    """Main device, then the extra devices' own nets in order of use, then the wells."""
    ports = list(MAIN_PORTS)
    for extra, _, _ in params.extras:
        for net in (extra.d, extra.g, extra.s):
            if net not in ports and net not in WELL_PORTS:
                ports.append(net)
    return ports + WELL_PORTS


# rings from the inside out, nm
PWELL_MARGIN = 300          # Magic rebuilds the p-well from diff and tap, closing gaps under 840
TAP_TO_NWELL = 450          # hvdifftap.20
DNWELL_UNDER_RING = 1040    # nwell.6
NWELL_BEYOND_DNWELL = 410   # nwell.5
NWELL_RING = DNWELL_UNDER_RING + NWELL_BEYOND_DNWELL
NTAP_INSET = (NWELL_RING - TAP_WIDTH) // 2

# extra devices: gate riser left of each device, nm
RISER_WIDTH = 260           # holds a via1
RISER_SPACE = 140           # m1.2
EXTRA_SPACE = 700
EXTRA_LEAST_LENGTH = 400    # a 140 nm riser needs room between the source and drain met1
FIRST_EXTRA = 600


def _grow(box, margin):
    (x0, y0), (x1, y1) = box
    return [[x0 - margin, y0 - margin], [x1 + margin, y1 + margin]]


def _pin(box, net, name="met1"):
    return Pin(xy=np.array(box), layer=layer(name, "pin"), netname=net)


def _band_nets(params):
    """met2 band of every net the extra devices use: S and D continue the core's first two."""
    nets = {"S": 0, "D": 1}
    for extra, _, _ in params.extras:
        for net in (extra.d, extra.g, extra.s):
            nets.setdefault(net, len(nets))
    return nets


def _draw_extras(params, core, flavour):
    """Extra devices in a row beside the core's top row, wired on met2 bands across it."""
    objects, vias = [], []
    base = (core.rows - 1) * core.row_step
    nets = _band_nets(params)
    band = {net: (base + core.bands[index][0], base + core.bands[index][1]) for net, index in nets.items()}
    metal_inset = (SD_WIDTH - METAL1_SD_WIDTH) // 2
    origin = core.strap_right[1] + FIRST_EXTRA
    right = origin

    for extra, width, length in params.extras:
        gate_x0, gate_x1 = origin + SD_WIDTH, origin + SD_WIDTH + length

        # diffusion columns, gate and a gate bar reaching left to the riser
        for side, x in (("d", origin), ("s", gate_x1)):
            instance = TEMPLATES["mos5_sd"].generate(
                name=f"{extra.name}_{side}", params=dict(kind="n", w=width, flavour=flavour))
            instance.xy = np.array([x, base])
            objects.append(instance)
        instance = TEMPLATES["mos5_gate"].generate(
            name=f"{extra.name}_gate", params=dict(kind="n", w=width, l=length, flavour=flavour))
        instance.xy = np.array([gate_x0, base])
        objects.append(instance)
        riser = (origin - RISER_SPACE - RISER_WIDTH, origin - RISER_SPACE)
        instance = TEMPLATES["mos5_gate_bar"].generate(
            name=f"{extra.name}_bar",
            params=dict(x0=riser[0], x1=gate_x1, metal_x0=riser[0], metal_x1=gate_x1))
        instance.xy = np.array([0, base - ROW_GAP])
        objects.append(instance)

        # terminals up to their bands on met1, down to the bands by via1
        for net, x in ((extra.d, origin), (extra.s, gate_x1)):
            b0, b1 = band[net]
            x0 = x + metal_inset
            objects.append(rect("met1", x0, base, x0 + METAL1_SD_WIDTH, max(base + width, b1)))
            vias.append(rect("via", x0, b0 + VIA1_INSET, x0 + METAL1_SD_WIDTH, b1 - VIA1_INSET))
        b0, b1 = band[extra.g]
        objects.append(rect("met1", riser[0], base - ROW_GAP + BAR_METAL1[0], riser[1], b1))
        vias.append(rect("via", riser[0], b0 + VIA1_INSET, riser[1], b1 - VIA1_INSET))
        right = gate_x1 + SD_WIDTH
        origin = right + EXTRA_SPACE + RISER_SPACE + RISER_WIDTH

    return objects, vias, band, right


def build_isolated(device, nf, wf, l, extras=(), tag=""):
    """One isolated tile. Returns (cellname, objects, ports); nothing is written here."""
    params = check_params(device, nf, wf, l, extras, tag)
    flavour = "hv" if params.device == "nfet_g5v0d10v5" else "lv"
    core = draw_core("n", params.nf, params.width, params.length, flavour)
    objects, vias, pins = list(core.objects), list(core.vias), list(core.pins)
    box = core.box

    if params.extras:
        extra_objects, extra_vias, band, right = _draw_extras(params, core, flavour)
        objects += extra_objects
        vias += extra_vias
        box = [box[0], [right + RULES["hvdifftap.15b"] - PWELL_MARGIN, box[1][1]]]

    # p-well tap ring, n-well ring over the deep n-well's edge, substrate ring
    pwell_inner = _grow(box, PWELL_MARGIN)
    pwell_ring, pwell_outer, pwell_pin = ring_elements("ptap_ring", pwell_inner, "pwell", flavour)
    nwell_inner = _grow(pwell_outer, TAP_TO_NWELL)
    nwell_outer = _grow(nwell_inner, NWELL_RING)
    ntap_ring, _, ntap_pin = ring_elements("nwell_ring", _grow(nwell_inner, NTAP_INSET), "ntap",
                                           flavour)
    sub_inner = _grow(nwell_outer, TAP_TO_NWELL)
    sub_ring, sub_outer, sub_pin = ring_elements("ptap_ring", sub_inner, "sub", flavour)
    (dx0, dy0), (dx1, dy1) = _grow(nwell_inner, DNWELL_UNDER_RING)
    wells = [rect("dnwell", dx0, dy0, dx1, dy1)]
    (ix0, iy0), (ix1, iy1) = nwell_inner
    (ox0, oy0), (ox1, oy1) = nwell_outer
    for x0, y0, x1, y1 in ((ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)):
        wells.append(rect("nwell", x0, y0, x1, y1))

    if params.extras:
        # the extra nets' bands: S and D join the core's straps, PW reaches the p-well ring
        strap_end = core.per_row * core.pitch + (SD_WIDTH + METAL1_SD_WIDTH) // 2
        first = core.strap_right[1] + FIRST_EXTRA - RISER_SPACE - RISER_WIDTH - VIA1_INSET
        ring_metal = (pwell_inner[1][0] + (TAP_WIDTH - TAP_METAL1_WIDTH) // 2,
                      pwell_inner[1][0] + (TAP_WIDTH + TAP_METAL1_WIDTH) // 2)
        for net, (b0, b1) in band.items():
            x0 = strap_end - METAL1_SD_WIDTH if net in ("S", "D") else first
            x1 = ring_metal[1] if net == "PW" else right
            objects.append(rect("met2", x0, b0, x1, b1))
            if net == "PW":
                vias.append(rect("via", ring_metal[0], b0 + VIA1_INSET, ring_metal[1], b1 - VIA1_INSET))
            elif net not in ("S", "D"):
                pins.append(_pin([[first, b0], [right, b1]], net, "met2"))

    if params.nf > 1:
        bus_objects, bus_vias, bus_pins = draw_buses(core, sub_outer[0][1], sub_outer[1][1])
        objects += bus_objects
        vias += bus_vias
        pins += bus_pins

    objects += pwell_ring + ntap_ring + sub_ring + wells
    pins += [_pin(pwell_pin, "PW"), _pin(ntap_pin, "DNW"), _pin(sub_pin, "SUB")]
    return cell_name(params), objects + vias + pins, port_names(params)
