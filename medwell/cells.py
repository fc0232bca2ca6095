"""The signed-off primitive cells, by the stage switch each stands for."""

import re
from functools import partial

from medwell.primitives import isolated, mim, mirror, netlist, pair, pnp, resistor, rings, switch
from medwell.primitives.isolated import Extra
from medwell.primitives.params import DEVICES, ParameterError, um_value

# M1's selector pair meets at SEL; MS joins SEL to the p-well only in a VOUT1 drain phase
M1_SELECTOR = (
    Extra("SA", d="D", g="S", s="SEL", wf=5, l=0.5),
    Extra("SB", d="S", g="D", s="SEL", wf=5, l=0.5),
    Extra("MS", d="SEL", g="GMS", s="PW", wf=5, l=0.5),
)
M1 = dict(device="nfet_g5v0d10v5", nf=106, wf=10, l=0.5, extras=M1_SELECTOR, tag="sel")
ISOLATED_MIN = dict(device="nfet_g5v0d10v5", nf=1, wf=0.42, l=0.5)
M1_REPLICA = dict(device="nfet_g5v0d10v5", nf=1, wf=1, l=0.5)
PUMP_DIODE = dict(device="nfet_01v8_lvt", nf=1, wf=1, l=0.15)
BIAS_MIRROR = dict(inputs=1, outputs=4, nf=2, wf=2, l=16)

# comparator input pairs, sized for a Pelgrom 3-sigma offset of a few mV (README, Matched pair)
PAIR = dict(nf=8, wf=4, l=1)

# 10 x 10 um units, 4 x 4 active with A placed once in every row and column: 4 on TA, 12 on TB
MIM = dict(pattern=("BBAB", "ABBB", "BBBA", "BABB"), w=10, l=10)

# a flying capacitor of the VDDG doubler: 25 x 25 um units, TA and TB tied, no dummy ring
FLYING_MIM = dict(pattern=("ABBA", "BAAB"), w=25, l=25, dummy_ring=False)

RESISTOR_STRING = dict(units=8, w=0.35, l=50)

# MD's series resistor, about 1.1 kohm at tt
MD_RESISTOR = dict(units=1, w=2.85, l=1.5)

# name in the plan: (layout builder, netlist writer)
CELLS = {
    "mls": (partial(switch.switch_n5, nf=162, wf=10, l=0.5),
            partial(netlist.switch_subckt, "nfet_g5v0d10v5", 162, 10, 0.5)),
    "mb": (partial(switch.switch_p5, nf=66, wf=10, l=0.5),
           partial(netlist.switch_subckt, "pfet_g5v0d10v5", 66, 10, 0.5)),
    # MPW, MCL and the doubler's switches. The key stays "md" because the sizing's device data
    # take MD's 5 um interior finger from this tile; MD itself is md_switch with md_resistor.
    "md": (partial(switch.switch_n5, nf=4, wf=5, l=0.5),
           partial(netlist.switch_subckt, "nfet_g5v0d10v5", 4, 5, 0.5)),
    "md_switch": (partial(switch.switch_n5, nf=2, wf=5, l=0.5),
                  partial(netlist.switch_subckt, "nfet_g5v0d10v5", 2, 5, 0.5)),
    "md_resistor": (partial(resistor.build_string, **MD_RESISTOR), partial(netlist.resistor_subckt, **MD_RESISTOR)),
    "n5_min": (partial(switch.switch_n5, nf=1, wf=0.42, l=0.5),
               partial(netlist.switch_subckt, "nfet_g5v0d10v5", 1, 0.42, 0.5)),
    "p5_min": (partial(switch.switch_p5, nf=1, wf=0.42, l=0.5),
               partial(netlist.switch_subckt, "pfet_g5v0d10v5", 1, 0.42, 0.5)),

    # the sense replicas and the p-well network's gates
    "n5_w1": (partial(switch.switch_n5, nf=1, wf=1, l=0.5),
              partial(netlist.switch_subckt, "nfet_g5v0d10v5", 1, 1, 0.5)),
    "p5_w1": (partial(switch.switch_p5, nf=1, wf=1, l=0.5),
              partial(netlist.switch_subckt, "pfet_g5v0d10v5", 1, 1, 0.5)),
    "p5_w3": (partial(switch.switch_p5, nf=1, wf=3, l=0.5),
              partial(netlist.switch_subckt, "pfet_g5v0d10v5", 1, 3, 0.5)),
    "p5_w4": (partial(switch.switch_p5, nf=1, wf=4, l=0.5),
              partial(netlist.switch_subckt, "pfet_g5v0d10v5", 1, 4, 0.5)),
    "p5_w8": (partial(switch.switch_p5, nf=1, wf=8, l=0.5),
              partial(netlist.switch_subckt, "pfet_g5v0d10v5", 1, 8, 0.5)),
    "m1": (partial(isolated.build_isolated, **M1), partial(netlist.isolated_subckt, **M1)),
    "iso_min": (partial(isolated.build_isolated, **ISOLATED_MIN), partial(netlist.isolated_subckt, **ISOLATED_MIN)),
    "iso_w1": (partial(isolated.build_isolated, **M1_REPLICA), partial(netlist.isolated_subckt, **M1_REPLICA)),
    "pump_diode": (partial(isolated.build_isolated, **PUMP_DIODE), partial(netlist.isolated_subckt, **PUMP_DIODE)),
    "pair_n": (partial(pair.build_pair, "nfet_01v8", **PAIR), partial(netlist.pair_subckt, "nfet_01v8", **PAIR)),
    "pair_p": (partial(pair.build_pair, "pfet_01v8", **PAIR), partial(netlist.pair_subckt, "pfet_01v8", **PAIR)),
    "mirror": (partial(mirror.build_mirror, **BIAS_MIRROR), partial(netlist.mirror_subckt, **BIAS_MIRROR)),
    "ptap_ring": (partial(rings.build_ring, "ptap_ring", 5, 5),
                  partial(netlist.ring_subckt, "ptap_ring", 5, 5)),
    "nwell_ring": (partial(rings.build_ring, "nwell_ring", 5, 5),
                   partial(netlist.ring_subckt, "nwell_ring", 5, 5)),
    "mim": (partial(mim.build_mim, **MIM), partial(netlist.mim_subckt, **MIM)),
    "mim_flying": (partial(mim.build_mim, **FLYING_MIM), partial(netlist.mim_subckt, **FLYING_MIM)),
    "pnp": (partial(pnp.build_pnp_array, emitter=0.68, ratio=8),
            partial(netlist.pnp_subckt, emitter=0.68, ratio=8)),
    "res": (partial(resistor.build_string, **RESISTOR_STRING), partial(netlist.resistor_subckt, **RESISTOR_STRING)),
}


# tiles named in cells/ and benches/, rebuilt from their names
TILE_NAME = re.compile(r"^(switch_n5|switch_p5|isolated_n5|isolated_lvt)_nf(\d+)_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)(_sel)?$")
TILE_DEVICES = {**{switch.CELL_PREFIX[kind]: device for device, kind in DEVICES.items()},
                **{f"isolated_{kind}": device for device, (kind, _, _) in isolated.ISOLATED_DEVICES.items()}}
TILE_TAGS = {"_sel": M1_SELECTOR}
MIM_NAME = re.compile(rf"^mim_array_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)((?:_[ab]+)+)({mim.NO_RING_SUFFIX})?$")
RESISTOR_NAME = re.compile(r"^resistor_string_n(\d+)_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)$")


def tile_subckt(name):
    """The subcircuit that our netlist writer gives for a tile's cell name, or ParameterError."""
    if name.startswith("mim_array_"):
        return _mim_subckt(name)
    if name.startswith("resistor_string_"):
        return _resistor_subckt(name)
    match = TILE_NAME.match(name)
    if not match or (match.group(5) and not match.group(1).startswith("isolated")):
        raise ParameterError(f"{name!r} is not the name of a switch or isolated tile")
    prefix, nf, width, length, tag = match.groups()
    device = TILE_DEVICES[prefix]
    nf, wf, l = int(nf), um_value(width), um_value(length)
    if prefix.startswith("switch"):
        return _as_named(name, *netlist.switch_subckt(device, nf, wf, l))
    extras = TILE_TAGS[tag] if tag else ()
    return _as_named(name, *netlist.isolated_subckt(device, nf, wf, l, extras=extras, tag=tag[1:] if tag else ""))


def _mim_subckt(name):
    match = MIM_NAME.match(name)
    if not match:
        raise ParameterError(f"{name!r} is not the name of a mim_array tile")
    width, length, rows, no_ring = match.groups()
    pattern = tuple(row.upper() for row in rows[1:].split("_"))
    return _as_named(name, *netlist.mim_subckt(pattern, um_value(width), um_value(length), dummy_ring=not no_ring))


def _resistor_subckt(name):
    match = RESISTOR_NAME.match(name)
    if not match:
        raise ParameterError(f"{name!r} is not the name of a resistor_string tile")
    units, width, length = match.groups()
    return _as_named(name, *netlist.resistor_subckt(int(units), um_value(width), um_value(length)))


def _as_named(name, written, text):
    if written != name:
        raise ParameterError(f"{name!r} is written as {written!r}; name the tile as the generator does")
    return text
