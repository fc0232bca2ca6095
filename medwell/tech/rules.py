"""SKY130 periphery rule values used by our templates, in nm."""

# SkyWater SKY130 PDK documentation, Periphery rules
RULES = {
    "difftap.2": 420,       # min channel width
    "difftap.3": 270,       # diff to diff, and diff to non-abutting tap
    "difftap.8": 180,       # p+ diff enclosed by nwell
    "difftap.10": 180,      # n+ tap enclosed by nwell
    "difftap.11": 130,      # p+ tap to nwell
    "nwell.2a": 1270,
    "hvdifftap.15b": 370,   # n+ diff to p+ tap inside hvi
    "hvdifftap.17": 330,    # p+ diff enclosed by hv nwell
    "hvdifftap.19": 330,    # n+ tap enclosed by hv nwell
    "hvpoly.13": 500,       # min gate length inside hvi
    "poly.1a": 150,         # min gate length, 1.8 V devices
    "poly.2": 210,
    "poly.5": 55,           # poly on field to tap
    "poly.7": 250,          # diff beyond poly
    "poly.8": 130,          # poly endcap
    "poly.9": 480,          # poly resistor to diff or tap
    "licon.1": 170,
    "licon.2": 170,
    "licon.1c": 2000,       # slot licon length inside a precision resistor
    "licon.5c": 60,         # diff around licon, one pair of sides
    "licon.7": 120,         # isolated tap around licon, one pair of sides
    "licon.8a": 80,
    "licon.11": 55,         # licon on diff to gate
    "licon.14": 190,        # poly licon to diff
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,
    "ct.1": 170,
    "ct.2": 190,
    "m1.2": 140,
    "m1.4": 30,
    "m1.5": 60,
    "via.1a": 150,
    "via.5a": 85,
    "via.4a": 55,
    "m2.2": 140,
    "via2.1a": 200,
    "via2.4": 40,
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,
    "via3.1": 200,
    "m4.1": 300,
    "m4.3": 65,
    "m4.5a": 400,           # spacing within 0.4 um of metal4 wider than 3 um
    # the Periphery rules leave the capm values blank; these are the kit's KLayout deck and Magic rules
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.3": 140,          # met3 around capm
    "capm.4": 140,          # capm around via3
    "capm.5": 140,          # capm to via3 outside it
}

# manufacturing grid
GRID = 5
