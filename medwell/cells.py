"""The signed-off primitive cells, by the stage switch each stands for."""

from functools import partial

from medwell.primitives import netlist, rings, switch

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
    "ptap_ring": (partial(rings.build_ring, "ptap_ring", 5, 5),
                  partial(netlist.ring_subckt, "ptap_ring", 5, 5)),
    "nwell_ring": (partial(rings.build_ring, "nwell_ring", 5, 5),
                   partial(netlist.ring_subckt, "nwell_ring", 5, 5)),
}
