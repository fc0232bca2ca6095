"""The signed-off primitive cells, by the stage switch each stands for."""

from functools import partial

from medwell.primitives import isolated, netlist, resistor, rings, switch
from medwell.primitives.isolated import Extra

# M1's selector pair meets at SEL; MS joins SEL to the p-well only in a VOUT1 drain phase
M1_SELECTOR = (
    Extra("SA", d="D", g="S", s="SEL", wf=5, l=0.5),
    Extra("SB", d="S", g="D", s="SEL", wf=5, l=0.5),
    Extra("MS", d="SEL", g="GMS", s="PW", wf=5, l=0.5),
)
M1 = dict(device="nfet_g5v0d10v5", nf=90, wf=10, l=0.5, extras=M1_SELECTOR, tag="sel")
ISOLATED_MIN = dict(device="nfet_g5v0d10v5", nf=1, wf=0.42, l=0.5)
PUMP_DIODE = dict(device="nfet_01v8_lvt", nf=1, wf=1, l=0.15)
RESISTOR_STRING = dict(units=8, w=0.35, l=50)

# name in the plan: (layout builder, netlist writer)
CELLS = {
    "mls": (partial(switch.switch_n5, nf=150, wf=10, l=0.5),
            partial(netlist.switch_subckt, "nfet_g5v0d10v5", 150, 10, 0.5)),
    "mb": (partial(switch.switch_p5, nf=50, wf=10, l=0.5),
           partial(netlist.switch_subckt, "pfet_g5v0d10v5", 50, 10, 0.5)),
    "md": (partial(switch.switch_n5, nf=4, wf=5, l=0.5),
           partial(netlist.switch_subckt, "nfet_g5v0d10v5", 4, 5, 0.5)),
    "n5_min": (partial(switch.switch_n5, nf=1, wf=0.42, l=0.5),
               partial(netlist.switch_subckt, "nfet_g5v0d10v5", 1, 0.42, 0.5)),
    "p5_min": (partial(switch.switch_p5, nf=1, wf=0.42, l=0.5),
               partial(netlist.switch_subckt, "pfet_g5v0d10v5", 1, 0.42, 0.5)),
    "m1": (partial(isolated.build_isolated, **M1), partial(netlist.isolated_subckt, **M1)),
    "iso_min": (partial(isolated.build_isolated, **ISOLATED_MIN), partial(netlist.isolated_subckt, **ISOLATED_MIN)),
    "pump_diode": (partial(isolated.build_isolated, **PUMP_DIODE), partial(netlist.isolated_subckt, **PUMP_DIODE)),
    "ptap_ring": (partial(rings.build_ring, "ptap_ring", 5, 5),
                  partial(netlist.ring_subckt, "ptap_ring", 5, 5)),
    "nwell_ring": (partial(rings.build_ring, "nwell_ring", 5, 5),
                   partial(netlist.ring_subckt, "nwell_ring", 5, 5)),
    "res": (partial(resistor.build_string, **RESISTOR_STRING), partial(netlist.resistor_subckt, **RESISTOR_STRING)),
}
